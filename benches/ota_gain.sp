MDAC OTA open-loop DC gain, estimate phase

* Supply and common mode
VDD vdd 0 {vdd}
VCMS vcm_src 0 0.9
RCM vcm_src vcm 20

* Bias currents at the values that the bias block delivers
IBN vdd ibn dc 20u
IBNC vdd ibnc dc 10u
IBP ibp 0 dc 26u
IBPC ibpc 0 dc 10u

* Summing nodes on VCM, with a differential test signal
VTP topp vcm dc 0 ac 0.5
VTN topn vcm dc 0 ac -0.5

* Phase levels, estimate switch closed
VHI hi 0 {vdd}
VLO lo 0 0

* MDAC core at trim code 16
XMDAC topp topn outp outn vcm lo hi hi lo lo hi hi lo hi lo
+ hi lo lo lo lo lo hi hi hi hi ibn ibnc ibp ibpc vdd 0 mdac_core

* Operating-point helpers
* Node T and the CMFB gate sit on capacitors alone in the amplify phases. These 1 Gohm paths
* set the levels that the reset leaves, as in the stability bench.
RHTP xmdac.tp vcm 1G
RHTN xmdac.tn vcm 1G
BHC hc 0 v = v(ibp) + 0.5*(v(xmdac.oap) + v(xmdac.oan)) - v(vcm)
RHC hc xmdac.cmc 1G

.control
op
let out_cm_v = 0.5*(v(xmdac.oap) + v(xmdac.oan))
let out_diff_mv = 1e3*(v(xmdac.oap) - v(xmdac.oan))
print out_cm_v out_diff_mv

* Gain from the summing nodes to the OTA output, well below the output pole
ac lin 1 10 10
let a0 = mag(v(xmdac.oap, xmdac.oan)/v(topn, topp))
let a0_db = db(a0)
print a0_db
.endc

.end
