* phase_gen: non-overlap and switch drivers

.subckt phase_gen C_SMP_I C_TOP_I F_SMP_I F_TOP_I M_HOLD_I M_EST_I M_LS_I
+ TRIM_I4 TRIM_I3 TRIM_I2 TRIM_I1 TRIM_I0
+ C_SMP C_TOP F_SMP F_TOP HOLD HOLD_B EST EST_B LS LS_B NLS NLS_B AMP AMP_B
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM4_B TRIM3_B TRIM2_B TRIM1_B TRIM0_B VDD VSS

* One clkdlybuf4s50_1 is a step of about 0.35 ns at tt (0.28 ns at ff_hot,
* 0.47 ns at ss_cold). An edge that must wait is made by an AND or NOR with a
* delayed copy of its own input, and an edge that breaks passes undelayed.
* dlygate4sd3_1 would be the usual choice but fails the ss model's parameter check.

* Top plates, undelayed
xctop C_TOP_I VSS VSS VDD VDD C_TOP sky130_fd_sc_hd__buf_2
xftop F_TOP_I VSS VSS VDD VDD F_TOP sky130_fd_sc_hd__buf_2

* Coarse sampling, falls 4 steps after its top plate and rises after 6,
* once the coarse switch lines have cleared
xcs1 C_SMP_I VSS VSS VDD VDD cs1 sky130_fd_sc_hd__clkdlybuf4s50_1
xcs2 cs1 VSS VSS VDD VDD cs2 sky130_fd_sc_hd__clkdlybuf4s50_1
xcs3 cs2 VSS VSS VDD VDD cs3 sky130_fd_sc_hd__clkdlybuf4s50_1
xcs4 cs3 VSS VSS VDD VDD cs4 sky130_fd_sc_hd__clkdlybuf4s50_1
xcs5 cs4 VSS VSS VDD VDD cs5 sky130_fd_sc_hd__clkdlybuf4s50_1
xcs6 cs5 VSS VSS VDD VDD cs6 sky130_fd_sc_hd__clkdlybuf4s50_1
xcsmp cs4 cs6 VSS VSS VDD VDD C_SMP sky130_fd_sc_hd__and2_2

* Fine sampling, both edges 4 steps late
xfs1 F_SMP_I VSS VSS VDD VDD fs1 sky130_fd_sc_hd__clkdlybuf4s50_1
xfs2 fs1 VSS VSS VDD VDD fs2 sky130_fd_sc_hd__clkdlybuf4s50_1
xfs3 fs2 VSS VSS VDD VDD fs3 sky130_fd_sc_hd__clkdlybuf4s50_1
xfs4 fs3 VSS VSS VDD VDD fs4 sky130_fd_sc_hd__clkdlybuf4s50_1
xfsmp fs4 VSS VSS VDD VDD F_SMP sky130_fd_sc_hd__buf_2

* Level shift, both edges 7 steps late, and NLS rising 10 steps late
xls1 M_LS_I VSS VSS VDD VDD ls1 sky130_fd_sc_hd__clkdlybuf4s50_1
xls2 ls1 VSS VSS VDD VDD ls2 sky130_fd_sc_hd__clkdlybuf4s50_1
xls3 ls2 VSS VSS VDD VDD ls3 sky130_fd_sc_hd__clkdlybuf4s50_1
xls4 ls3 VSS VSS VDD VDD ls4 sky130_fd_sc_hd__clkdlybuf4s50_1
xls5 ls4 VSS VSS VDD VDD ls5 sky130_fd_sc_hd__clkdlybuf4s50_1
xls6 ls5 VSS VSS VDD VDD ls6 sky130_fd_sc_hd__clkdlybuf4s50_1
xls7 ls6 VSS VSS VDD VDD ls7 sky130_fd_sc_hd__clkdlybuf4s50_1
xls8 ls7 VSS VSS VDD VDD ls8 sky130_fd_sc_hd__clkdlybuf4s50_1
xls9 ls8 VSS VSS VDD VDD ls9 sky130_fd_sc_hd__clkdlybuf4s50_1
xls10 ls9 VSS VSS VDD VDD ls10 sky130_fd_sc_hd__clkdlybuf4s50_1
xnls M_LS_I ls10 VSS VSS VDD VDD nls_pre sky130_fd_sc_hd__nor2_2

* Hold waits for the end of level shift through the NLS edge
xhold M_HOLD_I nls_pre VSS VSS VDD VDD hold_pre sky130_fd_sc_hd__and2_2

* Estimate rises 3 steps after hold falls
xes1 M_EST_I VSS VSS VDD VDD es1 sky130_fd_sc_hd__clkdlybuf4s50_1
xes2 es1 VSS VSS VDD VDD es2 sky130_fd_sc_hd__clkdlybuf4s50_1
xes3 es2 VSS VSS VDD VDD es3 sky130_fd_sc_hd__clkdlybuf4s50_1
xest M_EST_I es3 VSS VSS VDD VDD est_pre sky130_fd_sc_hd__and2_2

* Build amplify from hold's delayed complement and the delayed level shift,
* never from EST and LS, which leave a gap at cycle 8.
xhd1 M_HOLD_I VSS VSS VDD VDD hd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xhd2 hd1 VSS VSS VDD VDD hd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xhd3 hd2 VSS VSS VDD VDD hd3 sky130_fd_sc_hd__clkdlybuf4s50_1
xnhold M_HOLD_I hd3 VSS VSS VDD VDD amp_est sky130_fd_sc_hd__nor2_2
xamp amp_est ls7 VSS VSS VDD VDD amp_pre sky130_fd_sc_hd__or2_2

* MDAC switch drivers, about 0.3 pF of TG gates and wire on each line
xdhold hold_pre VSS VSS VDD VDD HOLD sky130_fd_sc_hd__clkbuf_8
xdholdb hold_pre VSS VSS VDD VDD HOLD_B sky130_fd_sc_hd__clkinv_8
xdest est_pre VSS VSS VDD VDD EST sky130_fd_sc_hd__clkbuf_8
xdestb est_pre VSS VSS VDD VDD EST_B sky130_fd_sc_hd__clkinv_8
xdls ls7 VSS VSS VDD VDD LS sky130_fd_sc_hd__clkbuf_8
xdlsb ls7 VSS VSS VDD VDD LS_B sky130_fd_sc_hd__clkinv_8
xdnls nls_pre VSS VSS VDD VDD NLS sky130_fd_sc_hd__clkbuf_8
xdnlsb nls_pre VSS VSS VDD VDD NLS_B sky130_fd_sc_hd__clkinv_8
xdamp amp_pre VSS VSS VDD VDD AMP sky130_fd_sc_hd__clkbuf_8
xdampb amp_pre VSS VSS VDD VDD AMP_B sky130_fd_sc_hd__clkinv_8

* Trim levels
xt4 TRIM_I4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xt3 TRIM_I3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xt2 TRIM_I2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xt1 TRIM_I1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xt0 TRIM_I0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
xtb4 TRIM_I4 VSS VSS VDD VDD TRIM4_B sky130_fd_sc_hd__inv_2
xtb3 TRIM_I3 VSS VSS VDD VDD TRIM3_B sky130_fd_sc_hd__inv_2
xtb2 TRIM_I2 VSS VSS VDD VDD TRIM2_B sky130_fd_sc_hd__inv_2
xtb1 TRIM_I1 VSS VSS VDD VDD TRIM1_B sky130_fd_sc_hd__inv_2
xtb0 TRIM_I0 VSS VSS VDD VDD TRIM0_B sky130_fd_sc_hd__inv_2

.ends phase_gen
