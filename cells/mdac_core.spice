* MDAC core with correlated level shifting

.include ota.spice

* Transmission gate, low-Vt so that it conducts at mid-rail with 1.71 V
.subckt mdac_tg A B G GB VDD VSS wn=1 wp=2
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends mdac_tg

.subckt mdac_core TOPP TOPN OUTP OUTN VCM HOLD HOLD_B EST EST_B LS LS_B NLS NLS_B AMP AMP_B
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM4_B TRIM3_B TRIM2_B TRIM1_B TRIM0_B IBN IBNC IBP IBPC VDD VSS

* amplifier, inverting from each summing node to its own side
XOTA TOPN TOPP OAP OAN CMC IBN IBNC IBP IBPC VDD VSS ota

* tail bias, cascoded by an input-pair replica so that its drain sits at the tail voltage
XBN NBD IBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ one tail finger at 20 uA
XBNR IBN VCM NBD VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ input-pair density at 20 uA

* load bias, cascoded like the loads so that the common-mode reset level is accurate
XBP1 PBD IBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.4 l=1 ad=3.02 as=3.02 pd=21.4 ps=21.4 $ fixed load over 5.76, so the loads of the drawn core match the tail at VBP with the output CM on VCM
XBP2 PBD IBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.78 l=1 ad=0.81 as=0.81 pd=6.14 ps=6.14 $ controlled load over 5.76
XBPR IBP IBPC PBD VDD sky130_fd_pr__pfet_01v8_lvt w=20.8 l=0.5 ad=6.03 as=6.03 pd=42.2 ps=42.2 $ p cascode over 5.76

* n cascode bias, replica of the input pair source plus a Vt step
XNA IBNC IBNC NSB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular Vt over the lvt cascode: its Vt step sets the pair's drain margin at every corner
XNB VDD VCM NSB VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ input-pair density at 10 uA, gate at the input CM
XNS NSB IBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ one tail finger, 20 uA

* p cascode bias, load drain a dense diode's overdrive below VDD
XPC IBPC IBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense diode: its overdrive less the cascode's tracks the loads' Vdsat

* switched-capacitor CMFB: the caps hold VCM minus the load bias from HOLD and join the outputs in AMP
XCMP CMC CTP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about the controlled-load gate capacitance, small because it loads the OTA output
XCMN CMC CTN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSCR CMC IBP HOLD HOLD_B VDD VSS mdac_tg wn=0.42 wp=0.42 $ minimum, charges only the CMFB gate node
XSCVP CTP VCM HOLD HOLD_B VDD VSS mdac_tg wn=0.42 wp=0.84 $ minimum, 100 fF settles in 100 ns
XSCVN CTN VCM HOLD HOLD_B VDD VSS mdac_tg wn=0.42 wp=0.84
XSCOP CTP OAP AMP AMP_B VDD VSS mdac_tg wn=1 wp=2 $ well below 1 ns with the CMFB cap, so no pole in the CM loop
XSCON CTN OAN AMP AMP_B VDD VSS mdac_tg wn=1 wp=2

* output resets
XSOAP OAP VCM HOLD HOLD_B VDD VSS mdac_tg wn=2 wp=4 $ sinks up to half the tail current while the SAR moves the inputs
XSOAN OAN VCM HOLD HOLD_B VDD VSS mdac_tg wn=2 wp=4
XSOUP OUTP VCM HOLD HOLD_B VDD VSS mdac_tg wn=6 wp=12 $ clears the last residue to 50 uV before the coarse top plates open at ss_cold
XSOUN OUTN VCM HOLD HOLD_B VDD VSS mdac_tg wn=6 wp=12

* estimate: amplifier drives the output, level-shift caps from output to VCM
XSEP OAP OUTP EST EST_B VDD VSS mdac_tg wn=4 wp=8 $ about 250 ohm, 0.5 ns with the 1.85 pF load, far inside the loop
XSEN OAN OUTN EST EST_B VDD VSS mdac_tg wn=4 wp=8
XSVP LSP VCM NLS NLS_B VDD VSS mdac_tg wn=6 wp=12 $ in series with the output reset while the level-shift caps discharge
XSVN LSN VCM NLS NLS_B VDD VSS mdac_tg wn=6 wp=12

* level shift: level-shift caps in series with the amplifier output
XSLP LSP OAP LS LS_B VDD VSS mdac_tg wn=4 wp=8 $ same as the estimate switch, it sits in the loop
XSLN LSN OAN LS LS_B VDD VSS mdac_tg wn=4 wp=8

* trim node reset
XSTP TP VCM HOLD HOLD_B VDD VSS mdac_tg wn=1 wp=2 $ settles T within the hold; its 3 fF junction keeps T's non-MIM part under 1%
XSTN TN VCM HOLD HOLD_B VDD VSS mdac_tg wn=1 wp=2

* trim bits: on to the level-shifted output, off to VCM
* The bits switch statically. The HOLD reset of the output keeps their plates at VCM outside AMP.
XT0PO TB0P OUTP TRIM0 TRIM0_B VDD VSS mdac_tg wn=0.42 wp=0.84 $ static, about 0.2 ns with the bit cap
XT0PV TB0P VCM TRIM0_B TRIM0 VDD VSS mdac_tg wn=0.42 wp=0.84
XT1PO TB1P OUTP TRIM1 TRIM1_B VDD VSS mdac_tg wn=0.42 wp=0.84
XT1PV TB1P VCM TRIM1_B TRIM1 VDD VSS mdac_tg wn=0.42 wp=0.84
XT2PO TB2P OUTP TRIM2 TRIM2_B VDD VSS mdac_tg wn=0.42 wp=0.84
XT2PV TB2P VCM TRIM2_B TRIM2 VDD VSS mdac_tg wn=0.42 wp=0.84
XT3PO TB3P OUTP TRIM3 TRIM3_B VDD VSS mdac_tg wn=0.84 wp=1.68
XT3PV TB3P VCM TRIM3_B TRIM3 VDD VSS mdac_tg wn=0.84 wp=1.68
XT4PO TB4P OUTP TRIM4 TRIM4_B VDD VSS mdac_tg wn=1 wp=2
XT4PV TB4P VCM TRIM4_B TRIM4 VDD VSS mdac_tg wn=1 wp=2
XT0NO TB0N OUTN TRIM0 TRIM0_B VDD VSS mdac_tg wn=0.42 wp=0.84
XT0NV TB0N VCM TRIM0_B TRIM0 VDD VSS mdac_tg wn=0.42 wp=0.84
XT1NO TB1N OUTN TRIM1 TRIM1_B VDD VSS mdac_tg wn=0.42 wp=0.84
XT1NV TB1N VCM TRIM1_B TRIM1 VDD VSS mdac_tg wn=0.42 wp=0.84
XT2NO TB2N OUTN TRIM2 TRIM2_B VDD VSS mdac_tg wn=0.42 wp=0.84
XT2NV TB2N VCM TRIM2_B TRIM2 VDD VSS mdac_tg wn=0.42 wp=0.84
XT3NO TB3N OUTN TRIM3 TRIM3_B VDD VSS mdac_tg wn=0.84 wp=1.68
XT3NV TB3N VCM TRIM3_B TRIM3 VDD VSS mdac_tg wn=0.84 wp=1.68
XT4NO TB4N OUTN TRIM4 TRIM4_B VDD VSS mdac_tg wn=1 wp=2
XT4NV TB4N VCM TRIM4_B TRIM4 VDD VSS mdac_tg wn=1 wp=2

* unit capacitors, one 2 x 2 um MIM unit a line
* The lines below are written by scripts/mdac_caps.py from cells/mdac_units.tsv. Change the counts there and rerun it.
* begin units (scripts/mdac_caps.py)
* feedback, side P
XUP0 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP1 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP2 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP3 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP5 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP6 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP7 TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* attenuation, side P
XUP8 TP TOPP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP9 TP TOPP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP10 TP TOPP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP11 TP TOPP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trim bit 0, side P
XUP12 TP TB0P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trim bit 1, side P
XUP13 TP TB1P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP14 TP TB1P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trim bit 2, side P
XUP15 TP TB2P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP16 TP TB2P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP17 TP TB2P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP18 TP TB2P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trim bit 3, side P
XUP19 TP TB3P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP20 TP TB3P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP21 TP TB3P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP22 TP TB3P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP23 TP TB3P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP24 TP TB3P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP25 TP TB3P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP26 TP TB3P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trim bit 4, side P
XUP27 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP28 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP29 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP30 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP31 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP32 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP33 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP34 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP35 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP36 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP37 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP38 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP39 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP40 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP41 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP42 TP TB4P sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* shunt to opposite output, side P
XUP43 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP44 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP45 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP46 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP47 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP48 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP49 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP50 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP51 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP52 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP53 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP54 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP55 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP56 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP57 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP58 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP59 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP60 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP61 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP62 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP63 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP64 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP65 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP66 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP67 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP68 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP69 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP70 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP71 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP72 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP73 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP74 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP75 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP76 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP77 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP78 TP OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* shunt to VCM, side P
XUP79 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP80 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP81 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP82 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP83 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP84 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP85 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP86 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP87 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP88 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP89 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP90 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP91 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP92 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP93 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP94 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP95 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP96 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP97 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP98 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP99 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP100 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP101 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP102 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP103 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP104 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP105 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP106 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP107 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP108 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP109 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP110 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP111 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP112 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP113 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP114 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP115 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP116 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP117 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP118 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP119 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP120 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP121 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP122 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP123 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP124 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP125 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP126 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP127 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP128 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP129 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP130 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP131 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP132 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP133 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP134 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP135 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP136 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP137 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP138 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP139 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP140 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP141 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP142 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP143 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP144 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP145 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP146 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP147 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP148 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP149 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP150 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP151 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP152 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP153 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP154 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP155 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP156 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP157 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP158 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP159 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP160 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP161 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP162 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP163 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP164 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP165 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP166 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP167 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP168 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP169 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP170 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP171 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP172 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP173 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP174 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP175 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP176 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP177 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP178 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP179 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP180 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP181 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP182 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP183 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP184 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP185 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP186 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP187 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP188 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP189 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP190 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP191 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP192 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP193 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP194 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP195 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP196 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP197 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP198 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP199 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP200 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP201 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP202 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP203 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP204 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP205 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP206 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP207 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP208 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP209 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP210 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP211 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP212 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP213 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP214 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP215 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP216 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP217 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP218 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP219 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP220 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP221 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP222 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP223 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP224 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP225 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP226 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP227 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP228 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP229 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP230 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP231 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP232 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP233 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP234 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP235 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP236 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP237 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP238 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP239 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP240 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP241 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP242 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP243 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP244 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP245 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP246 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP247 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP248 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP249 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP250 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP251 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP252 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP253 TP VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* level shift, side P
XUP254 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP255 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP256 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP257 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP258 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP259 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP260 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP261 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP262 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP263 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP264 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP265 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP266 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP267 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP268 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP269 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP270 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP271 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP272 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP273 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP274 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP275 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP276 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP277 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP278 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP279 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP280 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP281 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP282 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP283 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP284 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP285 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP286 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP287 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP288 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP289 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP290 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP291 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP292 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP293 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP294 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP295 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP296 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP297 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP298 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP299 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP300 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP301 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP302 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP303 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP304 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP305 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP306 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP307 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP308 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP309 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP310 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP311 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP312 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP313 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP314 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP315 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP316 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP317 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP318 OUTP LSP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* feedback, side N
XUN0 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN1 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN2 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN3 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN4 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN5 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN6 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN7 TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* attenuation, side N
XUN8 TN TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN9 TN TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN10 TN TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN11 TN TOPN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trim bit 0, side N
XUN12 TN TB0N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trim bit 1, side N
XUN13 TN TB1N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN14 TN TB1N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trim bit 2, side N
XUN15 TN TB2N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN16 TN TB2N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN17 TN TB2N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN18 TN TB2N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trim bit 3, side N
XUN19 TN TB3N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN20 TN TB3N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN21 TN TB3N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN22 TN TB3N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN23 TN TB3N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN24 TN TB3N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN25 TN TB3N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN26 TN TB3N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* trim bit 4, side N
XUN27 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN28 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN29 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN30 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN31 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN32 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN33 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN34 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN35 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN36 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN37 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN38 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN39 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN40 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN41 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN42 TN TB4N sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* shunt to opposite output, side N
XUN43 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN44 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN45 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN46 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN47 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN48 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN49 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN50 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN51 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN52 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN53 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN54 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN55 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN56 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN57 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN58 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN59 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN60 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN61 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN62 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN63 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN64 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN65 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN66 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN67 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN68 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN69 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN70 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN71 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN72 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN73 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN74 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN75 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN76 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN77 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN78 TN OUTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* shunt to VCM, side N
XUN79 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN80 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN81 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN82 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN83 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN84 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN85 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN86 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN87 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN88 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN89 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN90 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN91 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN92 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN93 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN94 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN95 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN96 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN97 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN98 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN99 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN100 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN101 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN102 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN103 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN104 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN105 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN106 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN107 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN108 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN109 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN110 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN111 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN112 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN113 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN114 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN115 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN116 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN117 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN118 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN119 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN120 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN121 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN122 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN123 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN124 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN125 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN126 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN127 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN128 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN129 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN130 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN131 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN132 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN133 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN134 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN135 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN136 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN137 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN138 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN139 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN140 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN141 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN142 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN143 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN144 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN145 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN146 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN147 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN148 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN149 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN150 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN151 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN152 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN153 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN154 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN155 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN156 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN157 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN158 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN159 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN160 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN161 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN162 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN163 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN164 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN165 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN166 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN167 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN168 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN169 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN170 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN171 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN172 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN173 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN174 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN175 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN176 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN177 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN178 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN179 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN180 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN181 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN182 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN183 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN184 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN185 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN186 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN187 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN188 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN189 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN190 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN191 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN192 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN193 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN194 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN195 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN196 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN197 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN198 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN199 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN200 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN201 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN202 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN203 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN204 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN205 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN206 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN207 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN208 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN209 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN210 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN211 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN212 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN213 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN214 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN215 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN216 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN217 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN218 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN219 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN220 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN221 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN222 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN223 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN224 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN225 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN226 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN227 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN228 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN229 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN230 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN231 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN232 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN233 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN234 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN235 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN236 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN237 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN238 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN239 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN240 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN241 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN242 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN243 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN244 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN245 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN246 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN247 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN248 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN249 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN250 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN251 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN252 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN253 TN VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* level shift, side N
XUN254 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN255 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN256 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN257 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN258 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN259 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN260 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN261 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN262 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN263 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN264 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN265 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN266 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN267 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN268 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN269 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN270 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN271 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN272 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN273 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN274 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN275 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN276 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN277 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN278 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN279 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN280 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN281 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN282 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN283 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN284 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN285 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN286 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN287 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN288 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN289 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN290 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN291 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN292 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN293 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN294 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN295 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN296 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN297 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN298 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN299 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN300 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN301 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN302 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN303 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN304 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN305 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN306 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN307 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN308 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN309 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN310 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN311 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN312 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN313 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN314 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN315 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN316 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN317 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUN318 OUTN LSN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* end units

.ends mdac_core
