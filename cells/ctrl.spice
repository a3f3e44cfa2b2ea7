* ctrl: conversion control through d_cosim

.subckt ctrl CLK RST_N CRDY COUT FRDY FOUT C_SMP_I C_TOP_I C_EN C_UP4 C_UP3 C_UP2 C_UP1 C_UP0 C_DN4
+ C_DN3 C_DN2 C_DN1 C_DN0 F_SMP_I F_TOP_I F_EN F_UP4 F_UP3 F_UP2 F_UP1 F_UP0 F_DN4 F_DN3 F_DN2 F_DN1
+ F_DN0 M_HOLD_I M_EST_I M_LS_I DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY VDD
+ VSS

* Input inverters, so that the bridges see kit edges
xib_clk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__inv_1
xib_rst_n RST_N VSS VSS VDD VDD rst_n_b sky130_fd_sc_hd__inv_1
xib_crdy CRDY VSS VSS VDD VDD crdy_b sky130_fd_sc_hd__inv_1
xib_cout COUT VSS VSS VDD VDD cout_b sky130_fd_sc_hd__inv_1
xib_frdy FRDY VSS VSS VDD VDD frdy_b sky130_fd_sc_hd__inv_1
xib_fout FOUT VSS VSS VDD VDD fout_b sky130_fd_sc_hd__inv_1

* Input bridges
* Ready reaches the logic later than its decision, so that the bit register
* never samples COUT or FOUT while it is still moving.
aib_clk [clk_b rst_n_b] [clk_b_d rst_n_b_d] ctrl_in
aib_out [cout_b fout_b] [cout_b_d fout_b_d] ctrl_in
aib_rdy [crdy_b frdy_b] [crdy_b_d frdy_b_d] ctrl_rdy
.model ctrl_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p
.model ctrl_rdy adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=150p fall_delay=150p

* Logic, one input vector and one output vector, MSB first, both inverted
alogic [clk_b_d rst_n_b_d crdy_b_d cout_b_d frdy_b_d fout_b_d]
+ [c_smp_i_b_d c_top_i_b_d c_en_b_d c_up4_b_d c_up3_b_d c_up2_b_d c_up1_b_d c_up0_b_d c_dn4_b_d
+ c_dn3_b_d c_dn2_b_d c_dn1_b_d c_dn0_b_d f_smp_i_b_d f_top_i_b_d f_en_b_d f_up4_b_d f_up3_b_d
+ f_up2_b_d f_up1_b_d f_up0_b_d f_dn4_b_d f_dn3_b_d f_dn2_b_d f_dn1_b_d f_dn0_b_d m_hold_i_b_d
+ m_est_i_b_d m_ls_i_b_d dout9_b_d dout8_b_d dout7_b_d dout6_b_d dout5_b_d dout4_b_d dout3_b_d
+ dout2_b_d dout1_b_d dout0_b_d drdy_b_d] ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/ctrl_cosim.so" delay=200p

* Output bridges
aob_c_smp_i [c_smp_i_b_d] [c_smp_i_b] ctrl_out
aob_c_top_i [c_top_i_b_d] [c_top_i_b] ctrl_out
aob_c_en [c_en_b_d] [c_en_b] ctrl_out
aob_c_up4 [c_up4_b_d] [c_up4_b] ctrl_out
aob_c_up3 [c_up3_b_d] [c_up3_b] ctrl_out
aob_c_up2 [c_up2_b_d] [c_up2_b] ctrl_out
aob_c_up1 [c_up1_b_d] [c_up1_b] ctrl_out
aob_c_up0 [c_up0_b_d] [c_up0_b] ctrl_out
aob_c_dn4 [c_dn4_b_d] [c_dn4_b] ctrl_out
aob_c_dn3 [c_dn3_b_d] [c_dn3_b] ctrl_out
aob_c_dn2 [c_dn2_b_d] [c_dn2_b] ctrl_out
aob_c_dn1 [c_dn1_b_d] [c_dn1_b] ctrl_out
aob_c_dn0 [c_dn0_b_d] [c_dn0_b] ctrl_out
aob_f_smp_i [f_smp_i_b_d] [f_smp_i_b] ctrl_out
aob_f_top_i [f_top_i_b_d] [f_top_i_b] ctrl_out
aob_f_en [f_en_b_d] [f_en_b] ctrl_out
aob_f_up4 [f_up4_b_d] [f_up4_b] ctrl_out
aob_f_up3 [f_up3_b_d] [f_up3_b] ctrl_out
aob_f_up2 [f_up2_b_d] [f_up2_b] ctrl_out
aob_f_up1 [f_up1_b_d] [f_up1_b] ctrl_out
aob_f_up0 [f_up0_b_d] [f_up0_b] ctrl_out
aob_f_dn4 [f_dn4_b_d] [f_dn4_b] ctrl_out
aob_f_dn3 [f_dn3_b_d] [f_dn3_b] ctrl_out
aob_f_dn2 [f_dn2_b_d] [f_dn2_b] ctrl_out
aob_f_dn1 [f_dn1_b_d] [f_dn1_b] ctrl_out
aob_f_dn0 [f_dn0_b_d] [f_dn0_b] ctrl_out
aob_m_hold_i [m_hold_i_b_d] [m_hold_i_b] ctrl_out
aob_m_est_i [m_est_i_b_d] [m_est_i_b] ctrl_out
aob_m_ls_i [m_ls_i_b_d] [m_ls_i_b] ctrl_out
aob_dout9 [dout9_b_d] [dout9_b] ctrl_out
aob_dout8 [dout8_b_d] [dout8_b] ctrl_out
aob_dout7 [dout7_b_d] [dout7_b] ctrl_out
aob_dout6 [dout6_b_d] [dout6_b] ctrl_out
aob_dout5 [dout5_b_d] [dout5_b] ctrl_out
aob_dout4 [dout4_b_d] [dout4_b] ctrl_out
aob_dout3 [dout3_b_d] [dout3_b] ctrl_out
aob_dout2 [dout2_b_d] [dout2_b] ctrl_out
aob_dout1 [dout1_b_d] [dout1_b] ctrl_out
aob_dout0 [dout0_b_d] [dout0_b] ctrl_out
aob_drdy [drdy_b_d] [drdy_b] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p

* Output inverters, each load about 20 fF
xob_c_smp_i c_smp_i_b VSS VSS VDD VDD C_SMP_I sky130_fd_sc_hd__inv_1
xob_c_top_i c_top_i_b VSS VSS VDD VDD C_TOP_I sky130_fd_sc_hd__inv_1
xob_c_en c_en_b VSS VSS VDD VDD C_EN sky130_fd_sc_hd__inv_1
xob_c_up4 c_up4_b VSS VSS VDD VDD C_UP4 sky130_fd_sc_hd__inv_1
xob_c_up3 c_up3_b VSS VSS VDD VDD C_UP3 sky130_fd_sc_hd__inv_1
xob_c_up2 c_up2_b VSS VSS VDD VDD C_UP2 sky130_fd_sc_hd__inv_1
xob_c_up1 c_up1_b VSS VSS VDD VDD C_UP1 sky130_fd_sc_hd__inv_1
xob_c_up0 c_up0_b VSS VSS VDD VDD C_UP0 sky130_fd_sc_hd__inv_1
xob_c_dn4 c_dn4_b VSS VSS VDD VDD C_DN4 sky130_fd_sc_hd__inv_1
xob_c_dn3 c_dn3_b VSS VSS VDD VDD C_DN3 sky130_fd_sc_hd__inv_1
xob_c_dn2 c_dn2_b VSS VSS VDD VDD C_DN2 sky130_fd_sc_hd__inv_1
xob_c_dn1 c_dn1_b VSS VSS VDD VDD C_DN1 sky130_fd_sc_hd__inv_1
xob_c_dn0 c_dn0_b VSS VSS VDD VDD C_DN0 sky130_fd_sc_hd__inv_1
xob_f_smp_i f_smp_i_b VSS VSS VDD VDD F_SMP_I sky130_fd_sc_hd__inv_1
xob_f_top_i f_top_i_b VSS VSS VDD VDD F_TOP_I sky130_fd_sc_hd__inv_1
xob_f_en f_en_b VSS VSS VDD VDD F_EN sky130_fd_sc_hd__inv_1
xob_f_up4 f_up4_b VSS VSS VDD VDD F_UP4 sky130_fd_sc_hd__inv_1
xob_f_up3 f_up3_b VSS VSS VDD VDD F_UP3 sky130_fd_sc_hd__inv_1
xob_f_up2 f_up2_b VSS VSS VDD VDD F_UP2 sky130_fd_sc_hd__inv_1
xob_f_up1 f_up1_b VSS VSS VDD VDD F_UP1 sky130_fd_sc_hd__inv_1
xob_f_up0 f_up0_b VSS VSS VDD VDD F_UP0 sky130_fd_sc_hd__inv_1
xob_f_dn4 f_dn4_b VSS VSS VDD VDD F_DN4 sky130_fd_sc_hd__inv_1
xob_f_dn3 f_dn3_b VSS VSS VDD VDD F_DN3 sky130_fd_sc_hd__inv_1
xob_f_dn2 f_dn2_b VSS VSS VDD VDD F_DN2 sky130_fd_sc_hd__inv_1
xob_f_dn1 f_dn1_b VSS VSS VDD VDD F_DN1 sky130_fd_sc_hd__inv_1
xob_f_dn0 f_dn0_b VSS VSS VDD VDD F_DN0 sky130_fd_sc_hd__inv_1
xob_m_hold_i m_hold_i_b VSS VSS VDD VDD M_HOLD_I sky130_fd_sc_hd__inv_1
xob_m_est_i m_est_i_b VSS VSS VDD VDD M_EST_I sky130_fd_sc_hd__inv_1
xob_m_ls_i m_ls_i_b VSS VSS VDD VDD M_LS_I sky130_fd_sc_hd__inv_1
xob_dout9 dout9_b VSS VSS VDD VDD DOUT9 sky130_fd_sc_hd__inv_1
xob_dout8 dout8_b VSS VSS VDD VDD DOUT8 sky130_fd_sc_hd__inv_1
xob_dout7 dout7_b VSS VSS VDD VDD DOUT7 sky130_fd_sc_hd__inv_1
xob_dout6 dout6_b VSS VSS VDD VDD DOUT6 sky130_fd_sc_hd__inv_1
xob_dout5 dout5_b VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__inv_1
xob_dout4 dout4_b VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__inv_1
xob_dout3 dout3_b VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__inv_1
xob_dout2 dout2_b VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__inv_1
xob_dout1 dout1_b VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__inv_1
xob_dout0 dout0_b VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__inv_1
xob_drdy drdy_b VSS VSS VDD VDD DRDY sky130_fd_sc_hd__inv_1

.ends ctrl
