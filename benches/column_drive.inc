* supplies and references
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vref vref_src 0 {vdd/2}
rref vref_src vref 10k
iibias vddh ibias 0.25u

* clock and reset
* the clock reaches only the logic, so it stays digital and sets no analog breakpoints
vclock_control clock_control 0 0
aclock clock_control dclk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1Meg 1Meg] init_phase=0 rise_delay=1n fall_delay=1n
vrst rst_n 0 pwl(0 0 2.2u 0 2.203u {vdd})

* logic, with its output registers on dclk
aresetin [rst_n flag] [drst dflag_level] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2}
.include ../rtl/cosim/column_control_dcosim.inc

* row and column drivers outside the slice
.model d2a_l dac_bridge out_low=0 out_high={vdd} t_rise=3n t_fall=3n
.model d2a_h dac_bridge out_low=0 out_high={vddh} t_rise=3n t_fall=3n
ahigh [d_grst_n d_grst_rep_n d_crst_n d_srst_n d_sh_n d_wr d_frc d_rs_rep
+ d_rs15 d_rs14 d_rs13 d_rs12 d_rs11 d_rs10 d_rs9 d_rs8 d_rs7 d_rs6 d_rs5 d_rs4 d_rs3 d_rs2 d_rs1 d_rs0]
+ [s_grst_n s_grst_rep_n s_crst_n s_srst_n s_sh_n s_wr s_frc s_rs_rep
+ s_rs15 s_rs14 s_rs13 s_rs12 s_rs11 s_rs10 s_rs9 s_rs8 s_rs7 s_rs6 s_rs5 s_rs4 s_rs3 s_rs2 s_rs1 s_rs0] d2a_h
alow [d_wake d_boost d_arm_n d_cmp_en d_eval d_clr d_ld d_ld_rep d_sel d_smp d_flag_en d_code4 d_code3 d_code2 d_code1 d_code0
+ d_trim_done d_mvalid d_exp1 d_exp0 d_row3 d_row2 d_row1 d_row0]
+ [s_wake s_boost s_arm_n s_cmp_en s_eval s_clr s_ld s_ld_rep s_sel s_smp s_flag_en s_code4 s_code3 s_code2 s_code1 s_code0
+ trim_done mvalid exp1 exp0 row3 row2 row1 row0] d2a_l

* array lines span the column, row lines one pixel
.subckt line in out c=60f
rdrive in out 2k
cline out 0 {c}
.ends line
xl_grst s_grst_n grst_n line c=80f
xl_grst_rep s_grst_rep_n grst_rep_n line c=10f
xl_crst s_crst_n crst_n line c=80f
xl_srst s_srst_n srst_n line c=80f
xl_sh s_sh_n sh_n line c=80f
xl_wr s_wr wr line c=80f
xl_frc s_frc frc line c=10f
xl_rs_rep s_rs_rep rs_rep line c=10f
xl_rs0 s_rs0 rs0 line c=10f
xl_rs1 s_rs1 rs1 line c=10f
xl_rs2 s_rs2 rs2 line c=10f
xl_rs3 s_rs3 rs3 line c=10f
xl_rs4 s_rs4 rs4 line c=10f
xl_rs5 s_rs5 rs5 line c=10f
xl_rs6 s_rs6 rs6 line c=10f
xl_rs7 s_rs7 rs7 line c=10f
xl_rs8 s_rs8 rs8 line c=10f
xl_rs9 s_rs9 rs9 line c=10f
xl_rs10 s_rs10 rs10 line c=10f
xl_rs11 s_rs11 rs11 line c=10f
xl_rs12 s_rs12 rs12 line c=10f
xl_rs13 s_rs13 rs13 line c=10f
xl_rs14 s_rs14 rs14 line c=10f
xl_rs15 s_rs15 rs15 line c=10f
xl_wake s_wake wake line c=10f
xl_boost s_boost boost line c=10f
xl_arm s_arm_n arm_n line c=80f
xl_cmp s_cmp_en cmp_en line c=80f
xl_eval s_eval eval line c=80f
xl_clr s_clr clr line c=80f
xl_ld s_ld ld line c=10f
xl_ld_rep s_ld_rep ld_rep line c=10f
xl_sel s_sel sel line c=10f
xl_smp s_smp smp line c=10f
xl_flag_en s_flag_en flag_en line c=10f
xl_code4 s_code4 code4 line c=10f
xl_code3 s_code3 code3 line c=10f
xl_code2 s_code2 code2 line c=10f
xl_code1 s_code1 code1 line c=10f
xl_code0 s_code0 code0 line c=10f

* the column, its output loaded by the next stage
xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 vout flag vrail col col_rep pd_rep
+ wake boost grst_n grst_rep_n arm_n crst_n cmp_en eval srst_n sh_n wr clr frc rs_rep
+ rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15
+ ld ld_rep sel smp flag_en code4 code3 code2 code1 code0 ibias vref vdd vddh 0 column
cnext vout 0 50f

