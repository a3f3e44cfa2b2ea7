Coarse comparator on the coarse CDAC top plates

.param period=15n tfirst=3n
.param start=-14m step=2m cycles=15 preset=0

* Tighten the tolerance because the default reltol moves the trip point by about 1 mV
.options reltol=1e-4

* Supply and references
VDD vdd 0 {vdd}
VCMS vcm_src 0 0.9
RCM vcm_src vcm 20
VRPS vrefp_src 0 1.15
RRP vrefp_src vrefp 20
VRNS vrefn_src 0 0.65
RRN vrefn_src vrefn 20

* Coarse CDAC with every bottom plate on VCM and the top-plate switch open
VLO lo 0 0
XDAC topp topn vcm vcm vrefp vrefn vcm lo lo lo lo lo lo lo lo lo lo lo lo vdd 0 cdac_coarse

* Drive the top plates with a slow differential ramp
* The 10 kohm sources leave the plates nearly floating through a decision (tau about 12 ns),
* so kickback acts as it does in conversion. The trip point is read on the plates, not the sources.
VRN ramp_n 0 PWL(0 {0.9+start/2} {tfirst+cycles*period} {0.9+(start+cycles*step)/2})
VRP ramp_p 0 PWL(0 {0.9-start/2} {tfirst+cycles*period} {0.9-(start+cycles*step)/2})
RSN ramp_n topn 10k
RSP ramp_p topp 10k

* Clock EN through a kit buffer
VCK clk_src 0 PULSE(0 {vdd} {tfirst} 0.5n 0.5n {period/2-0.5n} {period})
RCK clk_src clk 50
XBEN clk 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
CEN en 0 10f

* Hold the comparator input preset below the plates through the first decision
* The comparator holds its last decision, so the hold run sets it low first and its second
* decision changes it, which is the slower case.
VPSP topn cmpp PWL(0 {preset/2} {tfirst+period/2+1n} {preset/2} {tfirst+period/2+2n} 0)
VPSN topp cmpn PWL(0 {-preset/2} {tfirst+period/2+1n} {-preset/2} {tfirst+period/2+2n} 0)

* Comparator wired as in the converter
XCMP cmpp cmpn en outp outn rdy vdd 0 comparator

* Load each output with a logic input and its wiring
XLP outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__buf_2
XLN outn 0 0 vdd vdd outn_load sky130_fd_sc_hd__buf_2
XLR rdy 0 0 vdd vdd rdy_load sky130_fd_sc_hd__buf_2
CWP outp 0 10f
CWN outn 0 10f
CWR rdy 0 10f

.control
save en outp outn rdy topp topn vdd xcmp.strobe

* Stop each ramp run once OUTP turns high after the first decision, because every figure lies before
stop when time > 10.5n when v(outp) > 0.9

* Bracket the trip point with 2 mV steps
tran 0.2n 228n
let period = 15n
let half = v(vdd)[0]/2
let vin = v(topn) - v(topp)
meas tran tstrobe0 when v(xcmp.strobe)=half rise=1
meas tran tready0 when v(rdy)=half rise=1
meas tran tflip when v(outp)=half rise=1 td=$&tready0
let kflip = floor((tflip - tstrobe0)/period)
let tbelow = tstrobe0 + (kflip - 1)*period
meas tran vbelow find vin at=$&tbelow
let fine_start = vbelow - 0.5m
set fine_start = "$&fine_start"

* Find it with 0.25 mV steps
alterparam start = $fine_start
alterparam step = 0.25m
alterparam cycles = 12
reset
stop when time > 10.5n when v(outp) > 0.9
tran 0.2n 183n
let period = 15n
let half = v(vdd)[0]/2
let vin = v(topn) - v(topp)
meas tran tstrobe0 when v(xcmp.strobe)=half rise=1
meas tran tready0 when v(rdy)=half rise=1
meas tran tflip when v(outp)=half rise=1 td=$&tready0
let kflip = floor((tflip - tstrobe0)/period)
let tabove = tstrobe0 + kflip*period
let tbelow = tabove - period
meas tran vabove find vin at=$&tabove
meas tran vbelow find vin at=$&tbelow
let offset = (vabove + vbelow)/2
let offset_mv = 1e3*offset
print offset_mv
let held = offset + 1m
set held = "$&held"

* Hold 1 mV of overdrive for two decisions and the reset after them, the first one preset to -1 mV
delete all
alterparam start = $held
alterparam step = 0
alterparam cycles = 2
alterparam preset = 2m
reset
tran 0.2n 33n
let period = 15n
let supply = v(vdd)[0]
let half = supply/2
meas tran tstrobe1 when v(xcmp.strobe)=half rise=2
meas tran trdy when v(rdy)=half rise=2
let decision_ns = 1e9*(trdy - tstrobe1)
print decision_ns

* Report RDY through the following reset as a share of the supply
meas tran tfall when v(en)=half fall=2
let treset = tfall + 1.5n
meas tran rdy_reset max v(rdy) from=$&treset to=33n
let ready_in_reset = rdy_reset/supply
print ready_in_reset
.endc

.end
