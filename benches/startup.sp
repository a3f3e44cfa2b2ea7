Bias start-up on fast and slow supply ramps

.param tramp=10u tstop=40u

* Supply ramps from zero; the operating point takes the DC value
VDD vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VCMS vcm_src 0 0.9
RCM vcm_src vcm 20

* Bias loaded by the MDAC's bias diodes, tail current read at IBN
XBIAS ibn_b ibnc ibp ibpc vdd 0 bias
VIBN ibn_b ibn 0

* MDAC core held in reset, its controls tied to the ramping supply
VLO lo 0 0
RTP topp vcm 1k
RTN topn vcm 1k
XMDAC topp topn outp outn vcm vdd lo lo vdd lo vdd vdd lo lo vdd
+ lo lo lo lo lo vdd vdd vdd vdd vdd ibn ibnc ibp ibpc vdd 0 mdac_core

* Conducting state for the reference operating point
.nodeset v(xbias.ng)=0.6 v(xbias.pg)=0.9

.control
save v(vdd) i(vibn)

* Take the conducting current at full supply
op
let iref = i(vibn)
let vtrip = 0.9*v(vdd)
print iref
set iref = "$&iref"
set vtrip = "$&vtrip"

* Fast ramp
tran 10n 40u 0 10n
let err = abs(i(vibn)/$iref - 1)
let errend = err[length(err) - 1]
meas tran t90 when v(vdd)=$vtrip rise=1
let tin = -1
meas tran tin when err=0.02 fall=last
if tin < 0 or errend > 0.02
  * Report a failed measure: the bias never reached its current
  meas tran settle_us when err=-1
else
  let settle_us = 1e6*(tin - t90)
  if settle_us < 0
    let settle_us = 0
  end
  print settle_us
end

* Slow ramp, again from zero current
alterparam tramp=10m
reset
tran 1u 12m 0 5u
let err = abs(i(vibn)/$iref - 1)
let errend = err[length(err) - 1]
meas tran t90 when v(vdd)=$vtrip rise=1
let tin = -1
meas tran tin when err=0.02 fall=last
if tin < 0 or errend > 0.02
  meas tran slow_settle_us when err=-1
else
  let slow_settle_us = 1e6*(tin - t90)
  if slow_settle_us < 0
    let slow_settle_us = 0
  end
  print slow_settle_us
end
.endc

.end
