MDAC loop stability, estimate and level-shift phases

* Supply, references and common mode
VDD vdd 0 {vdd}
VCMS vcm_src 0 0.9
RCM vcm_src vcm 20
VRPS vrefp_src 0 1.15
RRP vrefp_src vrefp 20
VRNS vrefn_src 0 0.65
RRN vrefn_src vrefn 20
VINS vin_src 0 0.9
RINP vin_src vinp 50
RINN vin_src vinn 50

* Bias
XBIAS ibn ibnc ibp ibpc vdd 0 bias

* Coarse CDAC holding code 16, bottom plates on the references
VHI hi 0 {vdd}
VLO lo 0 0
XCDAC topp topn vinp vinn vrefp vrefn vcm lo lo hi lo lo lo lo lo hi hi hi hi vdd 0 cdac_coarse

* Coarse comparator on the summing nodes, held in reset
XCCMP topn topp lo cout coutn crdy vdd 0 comparator

* Fine CDAC tracking the MDAC output, and the output routing of the converter top
XFINE ftopp ftopn outp outn vrefp vrefn vcm hi hi lo lo lo lo lo lo lo lo lo lo vdd 0 cdac_fine
CWOP outp 0 20f
CWON outn 0 20f

* Phase levels: each select source is set to 0 or 1 per run by the control block
VSHOLD shold 0 0
VSEST sest 0 0
VSLS sls 0 0
VSNLS snls 0 1
VSAMP samp 0 1
EHOLD hold 0 shold 0 {vdd}
EHOLDB hold_b 0 vdd hold 1
EEST est 0 sest 0 {vdd}
EESTB est_b 0 vdd est 1
ELS ls 0 sls 0 {vdd}
ELSB ls_b 0 vdd ls 1
ENLS nls 0 snls 0 {vdd}
ENLSB nls_b 0 vdd nls 1
EAMP amp 0 samp 0 {vdd}
EAMPB amp_b 0 vdd amp 1

* MDAC core at trim code 16
XMDAC topp topn outp outn vcm hold hold_b est est_b ls ls_b nls nls_b amp amp_b
+ hi lo lo lo lo lo hi hi hi hi ibn ibnc ibp ibpc vdd 0 mdac_core

* Probe gate, the same devices as the MDAC's own transmission gates
.subckt probe_tg A B G GB VDD VSS wn=1 wp=2
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends probe_tg

* Loop probes
* The loop is cut where the probed switch sits. That switch is held open and a gate of its
* size, held closed, carries the loop through the probe. Only one probed path is closed a run.
VPEP xep xmdac.oap dc 0 ac 0
VPEN xen xmdac.oan dc 0 ac 0
IPEP 0 xep dc 0 ac 0
IPEN 0 xen dc 0 ac 0
XCEP xep outp ge geb vdd 0 probe_tg wn=4 wp=8
XCEN xen outn ge geb vdd 0 probe_tg wn=4 wp=8
VPLP xlp xmdac.oap dc 0 ac 0
VPLN xln xmdac.oan dc 0 ac 0
IPLP 0 xlp dc 0 ac 0
IPLN 0 xln dc 0 ac 0
XCLP xlp xmdac.lsp gl glb vdd 0 probe_tg wn=4 wp=8
XCLN xln xmdac.lsn gl glb vdd 0 probe_tg wn=4 wp=8
VPCP xcp xmdac.oap dc 0 ac 0
VPCN xcn xmdac.oan dc 0 ac 0
IPCP 0 xcp dc 0 ac 0
IPCN 0 xcn dc 0 ac 0
XCCP xcp xmdac.ctp gc gcb vdd 0 probe_tg wn=1 wp=2
XCCN xcn xmdac.ctn gc gcb vdd 0 probe_tg wn=1 wp=2
VSGE sge 0 0
VSGL sgl 0 0
VSGC sgc 0 0
EGE ge 0 sge 0 {vdd}
EGEB geb 0 vdd ge 1
EGL gl 0 sgl 0 {vdd}
EGLB glb 0 vdd gl 1
EGC gc 0 sgc 0 {vdd}
EGCB gcb 0 vdd gc 1

* Operating-point helpers
* The amplify phases leave the summing nodes, node T, the CMFB gate and, in level shift,
* the output on capacitors alone. These 1 Gohm paths set the operating point that the reset
* leaves, and load the loop by less than 1e-3 at crossover.
RHFP outp topp 1G
RHFN outn topn 1G
RHOP xmdac.oap outp 1G
RHON xmdac.oan outn 1G
RHTP xmdac.tp vcm 1G
RHTN xmdac.tn vcm 1G
BHC hc 0 v = v(ibp) + 0.5*(v(xmdac.oap) + v(xmdac.oan)) - v(vcm)
RHC hc xmdac.cmc 1G
.nodeset v(xbias.ng)=0.6 v(xbias.pg)=1.0

.control
save all

* Loop gain from the two injections at one cut
define tloop(tv, ti) (tv*ti - 1)/(tv + ti + 2)

* Differential, estimate phase: probe in place of the estimate switch
alter vsest dc=0
alter vsls dc=0
alter vsnls dc=1
alter vsamp dc=1
alter vsge dc=1
alter vsgl dc=0
alter vsgc dc=0
alter vpep ac=0.5
alter vpen ac=-0.5
ac dec 20 10k 10g
let tv = -v(xmdac.oap,xmdac.oan)/v(xep,xen)
alter vpep ac=0
alter vpen ac=0
alter ipep ac=0.5
alter ipen ac=-0.5
ac dec 20 10k 10g
alter ipep ac=0
alter ipen ac=0
let iy = i(vpep) - i(vpen)
let loop = tloop(ac1.tv, iy/(1 - iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
meas ac diff_t0_est_db find loop_db at=100k
meas ac diff_fc_est when loop_db=0 fall=1
meas ac diff_ph_est find loop_deg at=$&diff_fc_est
set diff_pm_est = "$&diff_ph_est"
set diff_fc_est = "$&diff_fc_est"

* Differential, level-shift phase: probe in place of the level-shift switch
alter vsnls dc=0
alter vsge dc=0
alter vsgl dc=1
alter vplp ac=0.5
alter vpln ac=-0.5
ac dec 20 10k 10g
let tv = -v(xmdac.oap,xmdac.oan)/v(xlp,xln)
alter vplp ac=0
alter vpln ac=0
alter iplp ac=0.5
alter ipln ac=-0.5
ac dec 20 10k 10g
alter iplp ac=0
alter ipln ac=0
let iy = i(vplp) - i(vpln)
let loop = tloop(ac3.tv, iy/(1 - iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
meas ac diff_t0_ls_db find loop_db at=100k
meas ac diff_fc_ls when loop_db=0 fall=1
meas ac diff_ph_ls find loop_deg at=$&diff_fc_ls
set diff_pm_ls = "$&diff_ph_ls"
set diff_fc_ls = "$&diff_fc_ls"

* Common mode, level-shift phase: probe in place of the CMFB switches
alter vsls dc=1
alter vsamp dc=0
alter vsgl dc=0
alter vsgc dc=1
alter vpcp ac=0.5
alter vpcn ac=0.5
ac dec 20 10k 10g
let tv = -(v(xmdac.oap) + v(xmdac.oan))/(v(xcp) + v(xcn))
alter vpcp ac=0
alter vpcn ac=0
alter ipcp ac=0.5
alter ipcn ac=0.5
ac dec 20 10k 10g
alter ipcp ac=0
alter ipcn ac=0
let iy = i(vpcp) + i(vpcn)
let loop = tloop(ac5.tv, iy/(1 - iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
meas ac cm_t0_ls_db find loop_db at=100k
meas ac cm_fc_ls when loop_db=0 fall=1
meas ac cm_ph_ls find loop_deg at=$&cm_fc_ls
set cm_pm_ls = "$&cm_ph_ls"
set cm_fc_ls = "$&cm_fc_ls"

* Common mode, estimate phase
alter vsls dc=0
alter vsnls dc=1
alter vsest dc=1
alter vpcp ac=0.5
alter vpcn ac=0.5
ac dec 20 10k 10g
let tv = -(v(xmdac.oap) + v(xmdac.oan))/(v(xcp) + v(xcn))
alter vpcp ac=0
alter vpcn ac=0
alter ipcp ac=0.5
alter ipcn ac=0.5
ac dec 20 10k 10g
alter ipcp ac=0
alter ipcn ac=0
let iy = i(vpcp) + i(vpcn)
let loop = tloop(ac7.tv, iy/(1 - iy))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_deg = loop_deg - 360*floor((loop_deg[0] + 180)/360)
meas ac cm_t0_est_db find loop_db at=100k
meas ac cm_fc_est when loop_db=0 fall=1
meas ac cm_ph_est find loop_deg at=$&cm_fc_est
set cm_pm_est = "$&cm_ph_est"
set cm_fc_est = "$&cm_fc_est"

* Report each crossover and the lower phase margin of each loop
let diff_fc_est_mhz = $diff_fc_est/1e6
let diff_fc_ls_mhz = $diff_fc_ls/1e6
let cm_fc_est_mhz = $cm_fc_est/1e6
let cm_fc_ls_mhz = $cm_fc_ls/1e6
let diff_pm_est_deg = 180 + $diff_pm_est
let diff_pm_ls_deg = 180 + $diff_pm_ls
let cm_pm_est_deg = 180 + $cm_pm_est
let cm_pm_ls_deg = 180 + $cm_pm_ls
print diff_fc_est_mhz diff_fc_ls_mhz cm_fc_est_mhz cm_fc_ls_mhz
print diff_pm_est_deg diff_pm_ls_deg cm_pm_est_deg cm_pm_ls_deg
let diff_pm_deg = diff_pm_est_deg
if diff_pm_ls_deg < diff_pm_deg
  let diff_pm_deg = diff_pm_ls_deg
end
let cm_pm_deg = cm_pm_est_deg
if cm_pm_ls_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_ls_deg
end
print diff_pm_deg cm_pm_deg
.endc

.end
