* flag
* the Icarus shim can not step back when ngspice rejects a time point, so flag reaches
* it only through a flip-flop that samples it at the falling clock edge, mid-row
aclock_n dclk dclk_n clock_inverter
.model clock_inverter d_inverter
aflag dflag_level dclk_n null null dflag null flag_sample
.model flag_sample d_dff

* logic image
* the image gives the value that each output register loads at the coming edge. It runs
* 100 ns behind the registers' clock, because its outputs land on its 100 ns time
* precision and must never change at the edge that samples them. rst_n is delayed with
* the clock, so that the image and the registers always count the same first edge.
alogic_clock dclk dclk_logic logic_delay
alogic_reset drst drst_logic logic_delay
.model logic_delay d_buffer rise_delay=100n fall_delay=100n
actl [dclk_logic drst_logic dflag] [n_wake n_boost n_grst_n n_grst_rep_n n_arm_n n_crst_n n_cmp_en n_eval n_srst_n
+ n_sh_n n_wr n_clr n_frc n_rs_rep n_rs15 n_rs14 n_rs13 n_rs12 n_rs11 n_rs10 n_rs9 n_rs8 n_rs7 n_rs6 n_rs5
+ n_rs4 n_rs3 n_rs2 n_rs1 n_rs0 n_ld n_ld_rep n_sel n_smp n_flag_en n_code4 n_code3 n_code2 n_code1 n_code0
+ n_trim_done n_mvalid n_exp1 n_exp0 n_row3 n_row2 n_row1 n_row0] ctl

* output registers
* every control line changes at its clock edge, whatever the analog time step
.model register_low d_dff ic=0
.model register_high d_dff ic=1
areg_wake n_wake dclk null ~drst d_wake null register_low
areg_boost n_boost dclk null ~drst d_boost null register_low
areg_grst_n n_grst_n dclk null ~drst d_grst_n null register_low
areg_grst_rep_n n_grst_rep_n dclk null ~drst d_grst_rep_n null register_low
areg_arm_n n_arm_n dclk ~drst null d_arm_n null register_high
areg_crst_n n_crst_n dclk ~drst null d_crst_n null register_high
areg_cmp_en n_cmp_en dclk null ~drst d_cmp_en null register_low
areg_eval n_eval dclk null ~drst d_eval null register_low
areg_srst_n n_srst_n dclk null ~drst d_srst_n null register_low
areg_sh_n n_sh_n dclk ~drst null d_sh_n null register_high
areg_wr n_wr dclk null ~drst d_wr null register_low
areg_clr n_clr dclk null ~drst d_clr null register_low
areg_frc n_frc dclk null ~drst d_frc null register_low
areg_rs_rep n_rs_rep dclk null ~drst d_rs_rep null register_low
areg_rs15 n_rs15 dclk null ~drst d_rs15 null register_low
areg_rs14 n_rs14 dclk null ~drst d_rs14 null register_low
areg_rs13 n_rs13 dclk null ~drst d_rs13 null register_low
areg_rs12 n_rs12 dclk null ~drst d_rs12 null register_low
areg_rs11 n_rs11 dclk null ~drst d_rs11 null register_low
areg_rs10 n_rs10 dclk null ~drst d_rs10 null register_low
areg_rs9 n_rs9 dclk null ~drst d_rs9 null register_low
areg_rs8 n_rs8 dclk null ~drst d_rs8 null register_low
areg_rs7 n_rs7 dclk null ~drst d_rs7 null register_low
areg_rs6 n_rs6 dclk null ~drst d_rs6 null register_low
areg_rs5 n_rs5 dclk null ~drst d_rs5 null register_low
areg_rs4 n_rs4 dclk null ~drst d_rs4 null register_low
areg_rs3 n_rs3 dclk null ~drst d_rs3 null register_low
areg_rs2 n_rs2 dclk null ~drst d_rs2 null register_low
areg_rs1 n_rs1 dclk null ~drst d_rs1 null register_low
areg_rs0 n_rs0 dclk null ~drst d_rs0 null register_low
areg_ld n_ld dclk null ~drst d_ld null register_low
areg_ld_rep n_ld_rep dclk null ~drst d_ld_rep null register_low
areg_sel n_sel dclk null ~drst d_sel null register_low
areg_smp n_smp dclk null ~drst d_smp null register_low
areg_flag_en n_flag_en dclk null ~drst d_flag_en null register_low
areg_code4 n_code4 dclk ~drst null d_code4 null register_high
areg_code3 n_code3 dclk null ~drst d_code3 null register_low
areg_code2 n_code2 dclk null ~drst d_code2 null register_low
areg_code1 n_code1 dclk null ~drst d_code1 null register_low
areg_code0 n_code0 dclk null ~drst d_code0 null register_low
areg_trim_done n_trim_done dclk null ~drst d_trim_done null register_low
areg_mvalid n_mvalid dclk null ~drst d_mvalid null register_low
areg_exp1 n_exp1 dclk null ~drst d_exp1 null register_low
areg_exp0 n_exp0 dclk null ~drst d_exp0 null register_low
areg_row3 n_row3 dclk null ~drst d_row3 null register_low
areg_row2 n_row2 dclk null ~drst d_row2 null register_low
areg_row1 n_row1 dclk null ~drst d_row1 null register_low
areg_row0 n_row0 dclk null ~drst d_row0 null register_low
