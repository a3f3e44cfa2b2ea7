* phase_gen: non-overlap and switch drivers

* Phase line driver, about 0.3 pF of TG gates and wire on each line
* Keep the kit cells' finger widths and scale with m, because the ss models
* reject the short-channel nfet bin from 3 um to 5 um.
.subckt phase_driver A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=6 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; kit inv_1 n finger
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kit inv_1 p finger, twice the n count for the weaker holes
.ends phase_driver

.subckt phase_gen C_SMP_I C_TOP_I F_SMP_I F_TOP_I M_HOLD_I M_EST_I M_LS_I
+ TRIM_I4 TRIM_I3 TRIM_I2 TRIM_I1 TRIM_I0
+ C_SMP C_TOP F_SMP F_TOP HOLD HOLD_B EST EST_B LS LS_B NLS NLS_B AMP AMP_B
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM4_B TRIM3_B TRIM2_B TRIM1_B TRIM0_B VDD VSS

* Each delay is one minimum inverter slowed by a MIM cap and squared up by a
* second inverter. Its pull-up edge is the slower one and sets every edge at
* cycle 0, so those edges scale together across corners. An edge that must
* wait is made by a NAND or NOR with a delayed copy of its own input, and an
* edge that breaks passes undelayed. Delays below are at tt and about 1.8 times
* longer at ss_cold.

* Coarse top plates, undelayed
xctop C_TOP_I VSS VSS VDD VDD C_TOP sky130_fd_sc_hd__buf_1

* Fine top plates, rising 1 ns after the fine bits clear and falling undelayed
xft1 F_TOP_I VSS VSS VDD VDD ft_slow sky130_fd_sc_hd__inv_1
xcft ft_slow VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xft2 ft_slow VSS VSS VDD VDD ft_late sky130_fd_sc_hd__inv_1
xftop F_TOP_I ft_late VSS VSS VDD VDD F_TOP sky130_fd_sc_hd__and2_1

* Coarse sampling, 1.8 ns behind the falling top plate and 1 ns behind the
* rising one
xcs1 C_SMP_I VSS VSS VDD VDD cs_slow sky130_fd_sc_hd__inv_1
xccs cs_slow VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs2 cs_slow VSS VSS VDD VDD C_SMP sky130_fd_sc_hd__inv_1

* Fine sampling, same delays
xfs1 F_SMP_I VSS VSS VDD VDD fs_slow sky130_fd_sc_hd__inv_1
xcfs fs_slow VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xfs2 fs_slow VSS VSS VDD VDD F_SMP sky130_fd_sc_hd__inv_1

* Level shift, 3 ns late at cycle 0 and 2 ns late at cycle 8, and NLS rising
* 1.5 ns after it falls
xls1 M_LS_I VSS VSS VDD VDD ls_slow sky130_fd_sc_hd__inv_1
xcls ls_slow VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xls2 ls_slow VSS VSS VDD VDD ls_late sky130_fd_sc_hd__inv_1
xls3 ls_late VSS VSS VDD VDD ls_late_b sky130_fd_sc_hd__inv_1
xln1 ls_late VSS VSS VDD VDD ln_slow sky130_fd_sc_hd__inv_1
xcln ln_slow VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xln2 ln_slow VSS VSS VDD VDD ln_late sky130_fd_sc_hd__inv_1
xnls M_LS_I ln_late VSS VSS VDD VDD nls_pre sky130_fd_sc_hd__nor2_1

* Hold waits for the end of level shift through the NLS edge
xhold M_HOLD_I nls_pre VSS VSS VDD VDD hold_pre_b sky130_fd_sc_hd__nand2_1

* Estimate rises 1.2 ns after hold falls
xes1 M_EST_I VSS VSS VDD VDD es_slow sky130_fd_sc_hd__inv_1
xces es_slow VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xes2 es_slow VSS VSS VDD VDD es_late sky130_fd_sc_hd__inv_1
xest M_EST_I es_late VSS VSS VDD VDD est_pre_b sky130_fd_sc_hd__nand2_1

* Build amplify from the delayed hold and the delayed level shift, never from
* EST and LS, which leave a gap at cycle 8.
xhd1 M_HOLD_I VSS VSS VDD VDD hd_slow sky130_fd_sc_hd__inv_1
xchd hd_slow VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xhd2 hd_slow VSS VSS VDD VDD hd_late sky130_fd_sc_hd__inv_1
xamp hd_late ls_late_b VSS VSS VDD VDD amp_pre sky130_fd_sc_hd__nand2_1

* Predrivers of the complements
xhold_b hold_pre_b VSS VSS VDD VDD hold_pre sky130_fd_sc_hd__inv_1
xest_b est_pre_b VSS VSS VDD VDD est_pre sky130_fd_sc_hd__inv_1
xnls_b nls_pre VSS VSS VDD VDD nls_pre_b sky130_fd_sc_hd__inv_1
xamp_b amp_pre VSS VSS VDD VDD amp_pre_b sky130_fd_sc_hd__inv_1

* MDAC switch drivers
xdhold hold_pre_b HOLD VDD VSS phase_driver
xdholdb hold_pre HOLD_B VDD VSS phase_driver
xdest est_pre_b EST VDD VSS phase_driver
xdestb est_pre EST_B VDD VSS phase_driver
xdls ls_late_b LS VDD VSS phase_driver
xdlsb ls_late LS_B VDD VSS phase_driver
xdnls nls_pre_b NLS VDD VSS phase_driver
xdnlsb nls_pre NLS_B VDD VSS phase_driver
xdamp amp_pre_b AMP VDD VSS phase_driver
xdampb amp_pre AMP_B VDD VSS phase_driver

* Trim levels
xtb4 TRIM_I4 VSS VSS VDD VDD TRIM4_B sky130_fd_sc_hd__inv_1
xtb3 TRIM_I3 VSS VSS VDD VDD TRIM3_B sky130_fd_sc_hd__inv_1
xtb2 TRIM_I2 VSS VSS VDD VDD TRIM2_B sky130_fd_sc_hd__inv_1
xtb1 TRIM_I1 VSS VSS VDD VDD TRIM1_B sky130_fd_sc_hd__inv_1
xtb0 TRIM_I0 VSS VSS VDD VDD TRIM0_B sky130_fd_sc_hd__inv_1
xt4 TRIM4_B VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__inv_1
xt3 TRIM3_B VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__inv_1
xt2 TRIM2_B VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__inv_1
xt1 TRIM1_B VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__inv_1
xt0 TRIM0_B VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__inv_1

.ends phase_gen
