* ctrl: conversion control through d_cosim

.subckt ctrl CLK RST_N CRDY COUT FRDY FOUT C_SMP_I C_TOP_I C_EN C_UP4 C_UP3 C_UP2 C_UP1 C_UP0 C_DN4
+ C_DN3 C_DN2 C_DN1 C_DN0 F_SMP_I F_TOP_I F_EN F_UP4 F_UP3 F_UP2 F_UP1 F_UP0 F_DN4 F_DN3 F_DN2 F_DN1
+ F_DN0 M_HOLD_I M_EST_I M_LS_I DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY VDD
+ VSS

* Input buffers, so that the bridges see kit edges
xib_clk CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__buf_2
xib_rst_n RST_N VSS VSS VDD VDD rst_n_buf sky130_fd_sc_hd__buf_2
xib_crdy CRDY VSS VSS VDD VDD crdy_buf sky130_fd_sc_hd__buf_2
xib_cout COUT VSS VSS VDD VDD cout_buf sky130_fd_sc_hd__buf_2
xib_frdy FRDY VSS VSS VDD VDD frdy_buf sky130_fd_sc_hd__buf_2
xib_fout FOUT VSS VSS VDD VDD fout_buf sky130_fd_sc_hd__buf_2

* Input bridges
* Ready reaches the logic later than its decision, so that the bit register
* never samples COUT or FOUT while it is still moving.
aib_clk [clk_buf rst_n_buf] [clk_d rst_n_d] ctrl_in
aib_out [cout_buf fout_buf] [cout_d fout_d] ctrl_in
aib_rdy [crdy_buf frdy_buf] [crdy_d frdy_d] ctrl_rdy
.model ctrl_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p
.model ctrl_rdy adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=150p fall_delay=150p

* Logic, one input vector and one output vector, MSB first
alogic [clk_d rst_n_d crdy_d cout_d frdy_d fout_d]
+ [c_smp_i_d c_top_i_d c_en_d c_up4_d c_up3_d c_up2_d c_up1_d c_up0_d c_dn4_d c_dn3_d c_dn2_d
+ c_dn1_d c_dn0_d f_smp_i_d f_top_i_d f_en_d f_up4_d f_up3_d f_up2_d f_up1_d f_up0_d f_dn4_d f_dn3_d
+ f_dn2_d f_dn1_d f_dn0_d m_hold_i_d m_est_i_d m_ls_i_d dout9_d dout8_d dout7_d dout6_d dout5_d
+ dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d] ctrl_logic
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/ctrl_cosim.so" delay=200p

* Output bridges
aob_c_smp_i [c_smp_i_d] [c_smp_i_a] ctrl_out
aob_c_top_i [c_top_i_d] [c_top_i_a] ctrl_out
aob_c_en [c_en_d] [c_en_a] ctrl_out
aob_c_up4 [c_up4_d] [c_up4_a] ctrl_out
aob_c_up3 [c_up3_d] [c_up3_a] ctrl_out
aob_c_up2 [c_up2_d] [c_up2_a] ctrl_out
aob_c_up1 [c_up1_d] [c_up1_a] ctrl_out
aob_c_up0 [c_up0_d] [c_up0_a] ctrl_out
aob_c_dn4 [c_dn4_d] [c_dn4_a] ctrl_out
aob_c_dn3 [c_dn3_d] [c_dn3_a] ctrl_out
aob_c_dn2 [c_dn2_d] [c_dn2_a] ctrl_out
aob_c_dn1 [c_dn1_d] [c_dn1_a] ctrl_out
aob_c_dn0 [c_dn0_d] [c_dn0_a] ctrl_out
aob_f_smp_i [f_smp_i_d] [f_smp_i_a] ctrl_out
aob_f_top_i [f_top_i_d] [f_top_i_a] ctrl_out
aob_f_en [f_en_d] [f_en_a] ctrl_out
aob_f_up4 [f_up4_d] [f_up4_a] ctrl_out
aob_f_up3 [f_up3_d] [f_up3_a] ctrl_out
aob_f_up2 [f_up2_d] [f_up2_a] ctrl_out
aob_f_up1 [f_up1_d] [f_up1_a] ctrl_out
aob_f_up0 [f_up0_d] [f_up0_a] ctrl_out
aob_f_dn4 [f_dn4_d] [f_dn4_a] ctrl_out
aob_f_dn3 [f_dn3_d] [f_dn3_a] ctrl_out
aob_f_dn2 [f_dn2_d] [f_dn2_a] ctrl_out
aob_f_dn1 [f_dn1_d] [f_dn1_a] ctrl_out
aob_f_dn0 [f_dn0_d] [f_dn0_a] ctrl_out
aob_m_hold_i [m_hold_i_d] [m_hold_i_a] ctrl_out
aob_m_est_i [m_est_i_d] [m_est_i_a] ctrl_out
aob_m_ls_i [m_ls_i_d] [m_ls_i_a] ctrl_out
aob_dout9 [dout9_d] [dout9_a] ctrl_out
aob_dout8 [dout8_d] [dout8_a] ctrl_out
aob_dout7 [dout7_d] [dout7_a] ctrl_out
aob_dout6 [dout6_d] [dout6_a] ctrl_out
aob_dout5 [dout5_d] [dout5_a] ctrl_out
aob_dout4 [dout4_d] [dout4_a] ctrl_out
aob_dout3 [dout3_d] [dout3_a] ctrl_out
aob_dout2 [dout2_d] [dout2_a] ctrl_out
aob_dout1 [dout1_d] [dout1_a] ctrl_out
aob_dout0 [dout0_d] [dout0_a] ctrl_out
aob_drdy [drdy_d] [drdy_a] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p

* Output buffers, each load about 20 fF
xob_c_smp_i c_smp_i_a VSS VSS VDD VDD C_SMP_I sky130_fd_sc_hd__buf_2
xob_c_top_i c_top_i_a VSS VSS VDD VDD C_TOP_I sky130_fd_sc_hd__buf_2
xob_c_en c_en_a VSS VSS VDD VDD C_EN sky130_fd_sc_hd__buf_2
xob_c_up4 c_up4_a VSS VSS VDD VDD C_UP4 sky130_fd_sc_hd__buf_2
xob_c_up3 c_up3_a VSS VSS VDD VDD C_UP3 sky130_fd_sc_hd__buf_2
xob_c_up2 c_up2_a VSS VSS VDD VDD C_UP2 sky130_fd_sc_hd__buf_2
xob_c_up1 c_up1_a VSS VSS VDD VDD C_UP1 sky130_fd_sc_hd__buf_2
xob_c_up0 c_up0_a VSS VSS VDD VDD C_UP0 sky130_fd_sc_hd__buf_2
xob_c_dn4 c_dn4_a VSS VSS VDD VDD C_DN4 sky130_fd_sc_hd__buf_2
xob_c_dn3 c_dn3_a VSS VSS VDD VDD C_DN3 sky130_fd_sc_hd__buf_2
xob_c_dn2 c_dn2_a VSS VSS VDD VDD C_DN2 sky130_fd_sc_hd__buf_2
xob_c_dn1 c_dn1_a VSS VSS VDD VDD C_DN1 sky130_fd_sc_hd__buf_2
xob_c_dn0 c_dn0_a VSS VSS VDD VDD C_DN0 sky130_fd_sc_hd__buf_2
xob_f_smp_i f_smp_i_a VSS VSS VDD VDD F_SMP_I sky130_fd_sc_hd__buf_2
xob_f_top_i f_top_i_a VSS VSS VDD VDD F_TOP_I sky130_fd_sc_hd__buf_2
xob_f_en f_en_a VSS VSS VDD VDD F_EN sky130_fd_sc_hd__buf_2
xob_f_up4 f_up4_a VSS VSS VDD VDD F_UP4 sky130_fd_sc_hd__buf_2
xob_f_up3 f_up3_a VSS VSS VDD VDD F_UP3 sky130_fd_sc_hd__buf_2
xob_f_up2 f_up2_a VSS VSS VDD VDD F_UP2 sky130_fd_sc_hd__buf_2
xob_f_up1 f_up1_a VSS VSS VDD VDD F_UP1 sky130_fd_sc_hd__buf_2
xob_f_up0 f_up0_a VSS VSS VDD VDD F_UP0 sky130_fd_sc_hd__buf_2
xob_f_dn4 f_dn4_a VSS VSS VDD VDD F_DN4 sky130_fd_sc_hd__buf_2
xob_f_dn3 f_dn3_a VSS VSS VDD VDD F_DN3 sky130_fd_sc_hd__buf_2
xob_f_dn2 f_dn2_a VSS VSS VDD VDD F_DN2 sky130_fd_sc_hd__buf_2
xob_f_dn1 f_dn1_a VSS VSS VDD VDD F_DN1 sky130_fd_sc_hd__buf_2
xob_f_dn0 f_dn0_a VSS VSS VDD VDD F_DN0 sky130_fd_sc_hd__buf_2
xob_m_hold_i m_hold_i_a VSS VSS VDD VDD M_HOLD_I sky130_fd_sc_hd__buf_2
xob_m_est_i m_est_i_a VSS VSS VDD VDD M_EST_I sky130_fd_sc_hd__buf_2
xob_m_ls_i m_ls_i_a VSS VSS VDD VDD M_LS_I sky130_fd_sc_hd__buf_2
xob_dout9 dout9_a VSS VSS VDD VDD DOUT9 sky130_fd_sc_hd__buf_2
xob_dout8 dout8_a VSS VSS VDD VDD DOUT8 sky130_fd_sc_hd__buf_2
xob_dout7 dout7_a VSS VSS VDD VDD DOUT7 sky130_fd_sc_hd__buf_2
xob_dout6 dout6_a VSS VSS VDD VDD DOUT6 sky130_fd_sc_hd__buf_2
xob_dout5 dout5_a VSS VSS VDD VDD DOUT5 sky130_fd_sc_hd__buf_2
xob_dout4 dout4_a VSS VSS VDD VDD DOUT4 sky130_fd_sc_hd__buf_2
xob_dout3 dout3_a VSS VSS VDD VDD DOUT3 sky130_fd_sc_hd__buf_2
xob_dout2 dout2_a VSS VSS VDD VDD DOUT2 sky130_fd_sc_hd__buf_2
xob_dout1 dout1_a VSS VSS VDD VDD DOUT1 sky130_fd_sc_hd__buf_2
xob_dout0 dout0_a VSS VSS VDD VDD DOUT0 sky130_fd_sc_hd__buf_2
xob_drdy drdy_a VSS VSS VDD VDD DRDY sky130_fd_sc_hd__buf_2

.ends ctrl
