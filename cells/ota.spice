* Telescopic-cascode OTA

* OUTP rises with INP. CMC trims part of the load for the common-mode loop.
.subckt ota INP INN OUTP OUTN CMC VBN VBNC VBP VBPC VDD VSS

* tail
XM0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=14 ad=13.1 as=13.1 pd=49.6 ps=49.6 $ 14 fingers of the 6 um bias diode, 280 uA

* input pair
XM1 DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=0.35 nf=8 ad=18.2 as=18.2 pd=66.6 ps=66.6 $ lvt for tail headroom at ss_cold; 40 um2 for 1.4 mV sigma
XM2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=0.35 nf=8 ad=18.2 as=18.2 pd=66.6 ps=66.6 $ wide for gm at ss_cold, long enough for the gain at ff_hot

* n cascodes
XM3 OUTN VBNC DN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=10.2 as=10.2 pd=37.0 ps=37.0 $ low Vgs keeps VBNC within the bias compliance
XM4 OUTP VBNC DP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=10.2 as=10.2 pd=37.0 ps=37.0 $ paired with XM3

* p cascodes
XM5 OUTN VBPC SN VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=19.0 as=19.0 pd=68.8 ps=68.8 $ lvt so that VBPC stays above 0.4 V at ss_cold
XM6 OUTP VBPC SP VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=19.0 as=19.0 pd=68.8 ps=68.8 $ paired with XM5

* fixed loads
XM7 SN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=10.2 as=10.2 pd=37.0 ps=37.0 $ long L for matching and output resistance
XM8 SP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=10.2 as=10.2 pd=37.0 ps=37.0 $ 5.76 times the XBP1 replica

* common-mode controlled loads
XM9 SN CMC VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=12.9 ps=12.9 $ long L for output resistance, about a sixth of the load current so the CMFB gate stays small
XM10 SP CMC VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=12.9 ps=12.9 $ 5.76 times the XBP2 replica

.ends ota
