* Constant-gm bias with start-up

* IBN and IBNC source current into the MDAC's diodes, IBP and IBPC sink it.
.subckt bias IBN IBNC IBP IBPC VDD VSS

* beta-multiplier core, 10 uA
XN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, long L against channel-length modulation
XN2 PG NG NR VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=11.4 ps=11.4 $ K = 4
XR NR VSS VSS sky130_fd_pr__res_high_po w=1 l=25 $ sets gm of XN1 to about 1/R
XP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XP2 NG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror

* start-up: XS3 pulls PG down only while XS1 sees no core current
XS1 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 uA when the core runs, five times the pull-up
XS2 SU VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA, conducts from 0.7 V of supply
XS3 PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injection, strong enough to start the core from any supply ramp
CSU SU VSS 5f

* sourced outputs
XPO1 IBN PG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.74 as=1.74 pd=6.96 ps=6.96 $ 20 uA, OTA tail diode
XPO2 IBNC PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, n cascode replica

* sunk outputs
XNO1 IBP NG VSS VSS sky130_fd_pr__nfet_01v8 w=10.4 l=2 nf=2 ad=2.26 as=2.26 pd=8.67 ps=8.67 $ 26 uA, OTA load diode
XNO2 IBPC NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, p cascode replica

* wiring
CWNG NG VSS 10f
CWPG PG VSS 10f
CWN IBN VSS 20f
CWNC IBNC VSS 20f
CWP IBP VSS 20f
CWPC IBPC VSS 20f

.ends bias
