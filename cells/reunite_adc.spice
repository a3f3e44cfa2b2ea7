* reunite-sar converter top

.include ctrl.spice

.subckt reunite_adc VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

* Conversion control
XCTRL CLK RST_N CRDY COUT FRDY FOUT C_SMP_I C_TOP_I C_EN C_UP4 C_UP3 C_UP2 C_UP1 C_UP0
+ C_DN4 C_DN3 C_DN2 C_DN1 C_DN0 F_SMP_I F_TOP_I F_EN F_UP4 F_UP3 F_UP2 F_UP1 F_UP0
+ F_DN4 F_DN3 F_DN2 F_DN1 F_DN0 M_HOLD_I M_EST_I M_LS_I
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY VDD VSS ctrl

* Phases and trim levels
XPG C_SMP_I C_TOP_I F_SMP_I F_TOP_I M_HOLD_I M_EST_I M_LS_I TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ C_SMP C_TOP F_SMP F_TOP HOLD HOLD_B EST EST_B LS LS_B NLS NLS_B AMP AMP_B
+ T4 T3 T2 T1 T0 T4_B T3_B T2_B T1_B T0_B VDD VSS phase_gen

* Coarse stage
XCDAC TOPP TOPN VINP VINN VREFP VREFN VCM C_SMP C_TOP C_UP4 C_UP3 C_UP2 C_UP1 C_UP0
+ C_DN4 C_DN3 C_DN2 C_DN1 C_DN0 VDD VSS cdac_coarse
XCCMP TOPN TOPP C_EN COUT COUTN CRDY VDD VSS comparator

* Residue amplifier and its bias
XMDAC TOPP TOPN OUTP OUTN VCM HOLD HOLD_B EST EST_B LS LS_B NLS NLS_B AMP AMP_B
+ T4 T3 T2 T1 T0 T4_B T3_B T2_B T1_B T0_B IBN IBNC IBP IBPC VDD VSS mdac_core
XBIAS IBN IBNC IBP IBPC VDD VSS bias

* Fine stage
XFDAC FTOPP FTOPN OUTP OUTN VREFP VREFN VCM F_SMP F_TOP F_UP4 F_UP3 F_UP2 F_UP1 F_UP0
+ F_DN4 F_DN3 F_DN2 F_DN1 F_DN0 VDD VSS cdac_fine
XFCMP FTOPN FTOPP F_EN FOUT FOUTN FRDY VDD VSS comparator

* Reference and VCM decoupling, 20.6 pF each
XDRP1 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDRP2 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDRP3 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDRP4 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDRN1 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDRN2 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDRN3 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDRN4 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDCM1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDCM2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDCM3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XDCM4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Routing between blocks
CWRP VREFP VSS 0.2p
CWRN VREFN VSS 0.2p
CWCM VCM VSS 0.2p
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
.ends
