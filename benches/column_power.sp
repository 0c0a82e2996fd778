molsnap column power at a 100 kHz row rate

.param edge=3n
.param row=10u
.param frame_time=33.3m
.param dark={0.74*vddh+0.26*vdd} bright={0.74*vddh}
.param light=0.5n
.include spice/replica.spice

* rows start at 2 us, two settle and four are measured, the boost interval follows
.param rows_start={2u+2*row}
.param rows_end={2u+6*row}
.param boost_start={rows_end+2u}
.param wake_start={boost_start-1u}
.param boost_end={boost_start+7u}
.param stop={2u+7*row}

* supplies and block pin probes
* the pixels' vddh pin carries the selected follower's current, which the load leg sets, and the
* pixels' own leakage of a few picoamperes
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
vprobe_dac_vdd vdd dac_vdd 0
vprobe_dac_vddh vddh dac_vddh 0
vprobe_load_vdd vdd load_vdd 0
vprobe_bias vddh bias_supply 0
vprobe_sample vdd sample_vdd 0
vprobe_follower vddh follower_supply 0
ibias bias_supply ibias 0.25u
vref vref_src 0 {vdd/2}
rref vref_src vref 10k

* row and column drivers outside the slice
.subckt line in out c=60f
rdrive in out 2k
cline out 0 {c}
.ends line

* pixel array and replica
xpix0 pd0 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs0 vdd follower_supply vrail vss pixel
xpix1 pd1 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs1 vdd follower_supply vrail vss pixel
xpix2 pd2 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs2 vdd follower_supply vrail vss pixel
xpix3 pd3 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs3 vdd follower_supply vrail vss pixel
xpix4 pd4 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs4 vdd follower_supply vrail vss pixel
xpix5 pd5 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs5 vdd follower_supply vrail vss pixel
xpix6 pd6 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd follower_supply vrail vss pixel
xpix7 pd7 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd follower_supply vrail vss pixel
xpix8 pd8 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd follower_supply vrail vss pixel
xpix9 pd9 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd follower_supply vrail vss pixel
xpix10 pd10 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd follower_supply vrail vss pixel
xpix11 pd11 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd follower_supply vrail vss pixel
xpix12 pd12 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd follower_supply vrail vss pixel
xpix13 pd13 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd follower_supply vrail vss pixel
xpix14 pd14 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd follower_supply vrail vss pixel
xpix15 pd15 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd follower_supply vrail vss pixel
xreplica pd_rep col_rep grst_rep_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle frc vref vdd follower_supply vrail vss replica

* stored mantissas, dark on even rows and bright on odd rows
.ic v(xpix0.cs)={dark} v(xpix1.cs)={bright} v(xpix2.cs)={dark} v(xpix3.cs)={bright} v(xpix4.cs)={dark} v(xpix5.cs)={bright}
.ic v(xpix6.cs)={dark} v(xpix7.cs)={bright} v(xpix8.cs)={dark} v(xpix9.cs)={bright} v(xpix10.cs)={dark} v(xpix11.cs)={bright}
.ic v(xpix12.cs)={dark} v(xpix13.cs)={bright} v(xpix14.cs)={dark} v(xpix15.cs)={bright} v(xreplica.xpixel.cs)={dark}

* light on the odd rows, so that half the column lies below the trip at the check
ipd1 pd1 0 {light}
ipd3 pd3 0 {light}
ipd5 pd5 0 {light}
ipd7 pd7 0 {light}
ipd9 pd9 0 {light}
ipd11 pd11 0 {light}
ipd13 pd13 0 {light}
ipd15 pd15 0 {light}

* column blocks
xload col col_rep ld ld_rep ibias nbias load_vdd vss column_load
xsample col col_rep sel smp flag_en vout flag sample_vdd vss sample_hold
xtrim code4 code3 code2 code1 code0 wake boost cmp_en vrail cmp_en_n dac_vdd dac_vddh vss trim_dac
cvout vout vss 50f $ next stage
cflag flag vss 5f $ a logic input and its wire

* estimated wire loads, as in the column
ccol col vss 50f
ccolrep col_rep vss 10f
crail vrail vss 50f
crailn cmp_en_n vss 50f

* code 16 and idle lines
vlogic_high logic_high 0 {vdd}
vlogic_low logic_low 0 0
vline_high line_high 0 {vddh}
xl_code4 logic_high code4 line c=10f
xl_code3 logic_low code3 line c=10f
xl_code2 logic_low code2 line c=10f
xl_code1 logic_low code1 line c=10f
xl_code0 logic_low code0 line c=10f
xl_sel logic_low sel line c=10f
xl_flag_en logic_low flag_en line c=10f
xl_ld_rep logic_low ld_rep line c=10f
xl_frc logic_low frc line c=10f
xl_rs_idle logic_low rs_idle line c=10f
xl_crst_n line_high crst_n line c=80f
xl_srst_n line_high srst_n line c=80f
xl_sh_n line_high sh_n line c=80f
xl_wr logic_low wr line c=80f
xl_clr logic_low clr line c=80f
xl_grst_rep_n line_high grst_rep_n line c=10f

* frame start
* arm_n and grst_n start low, so that every latch calls for reset and the operating point has one solution
vgrst_n grst_n_drive 0 pwl(0 0 1u 0 {1u+edge} {vddh})
xl_grst_n grst_n_drive grst_n line c=80f
varm_n arm_n_drive 0 pwl(0 0 1u 0 {1u+edge} {vdd})
xl_arm_n arm_n_drive arm_n line c=80f

* mantissa rows
vrs0 rs0_drive 0 pwl(0 0 2u 0 {2u+edge} {vddh} {2u+row} {vddh} {2u+row+edge} 0)
xl_rs0 rs0_drive rs0 line c=10f
vrs1 rs1_drive 0 pwl(0 0 {2u+row} 0 {2u+row+edge} {vddh} {2u+2*row} {vddh} {2u+2*row+edge} 0)
xl_rs1 rs1_drive rs1 line c=10f
vrs2 rs2_drive 0 pwl(0 0 {2u+2*row} 0 {2u+2*row+edge} {vddh} {2u+3*row} {vddh} {2u+3*row+edge} 0)
xl_rs2 rs2_drive rs2 line c=10f
vrs3 rs3_drive 0 pwl(0 0 {2u+3*row} 0 {2u+3*row+edge} {vddh} {2u+4*row} {vddh} {2u+4*row+edge} 0)
xl_rs3 rs3_drive rs3 line c=10f
vrs4 rs4_drive 0 pwl(0 0 {2u+4*row} 0 {2u+4*row+edge} {vddh} {2u+5*row} {vddh} {2u+5*row+edge} 0)
xl_rs4 rs4_drive rs4 line c=10f
vrs5 rs5_drive 0 pwl(0 0 {2u+5*row} 0 {2u+5*row+edge} {vddh} {2u+6*row} {vddh} {2u+6*row+edge} 0)
xl_rs5 rs5_drive rs5 line c=10f
vld ld_drive 0 pwl(0 0 2u 0 {2u+edge} {vdd} {rows_end} {vdd} {rows_end+edge} 0)
xl_ld ld_drive ld line c=10f
vsmp smp_drive 0 pulse(0 {vdd} 2u {edge} {edge} {row-1u-edge} {row})
xl_smp smp_drive smp line c=10f

* one check, the rail woken a cycle ahead of the boost
vwake wake_drive 0 pwl(0 0 {boost_start-1u} 0 {boost_start-1u+edge} {vdd} {boost_start+5u} {vdd} {boost_start+5u+edge} 0)
xl_wake wake_drive wake line c=10f
vboost boost_drive 0 pwl(0 0 {boost_start} 0 {boost_start+edge} {vdd} {boost_start+5u} {vdd} {boost_start+5u+edge} 0)
xl_boost boost_drive boost line c=10f
vcmp_en cmp_en_drive 0 pwl(0 0 {boost_start+2u} 0 {boost_start+2u+edge} {vdd} {boost_start+5u} {vdd} {boost_start+5u+edge} 0)
xl_cmp_en cmp_en_drive cmp_en line c=80f
veval eval_drive 0 pwl(0 0 {boost_start+3u} 0 {boost_start+3u+edge} {vdd} {boost_start+4u} {vdd} {boost_start+4u+edge} 0)
xl_eval eval_drive eval line c=80f

.option method=gear reltol=1e-4

.csparam rows_start={rows_start} rows_end={rows_end} wake_start={wake_start} boost_start={boost_start} boost_end={boost_end}
.csparam stop={stop}
.csparam frame_time={frame_time}

.control
save vdd vddh col vout vrail v(xpix0.q) v(xpix1.q) i(vprobe_dac_vdd) i(vprobe_dac_vddh) i(vprobe_load_vdd) i(vprobe_bias)
+ i(vprobe_sample) i(vprobe_follower)
tran 5n $&stop 0 20n

let power_dac_vdd = v(vdd)*i(vprobe_dac_vdd)
let power_dac_vddh = v(vddh)*i(vprobe_dac_vddh)
let power_load_vdd = v(vdd)*i(vprobe_load_vdd)
let power_bias = v(vddh)*i(vprobe_bias)
let power_sample = v(vdd)*i(vprobe_sample)
let power_follower = v(vddh)*i(vprobe_follower)
let power_dac = power_dac_vdd + power_dac_vddh
let missed = 0

* readout rows
foreach part dac_vdd dac_vddh load_vdd bias sample follower
  let average_{$part} = 1e30
  meas tran average_{$part} avg power_{$part} from=$&rows_start to=$&rows_end
  let missed = missed + (average_{$part} eq 1e30)
end

* one wake and boost is simulated, and its energy above the idle draw is counted three times per 33.3 ms frame
* in place of a whole frame
let boost_energy = 1e30
meas tran boost_energy integ power_dac from=$&wake_start to=$&boost_end
let missed = missed + (boost_energy eq 1e30)

* latches after eval, cleared in the dark pixel and still calling for reset in the lit one
let decided = boost_start + 4.5u
let dark_q = 1e30
let bright_q = 1e30
meas tran dark_q find v(xpix0.q) at=$&decided
meas tran bright_q find v(xpix1.q) at=$&decided
let missed = missed + (dark_q eq 1e30) + (bright_q eq 1e30)

if missed > 0
  echo "error: a measure found nothing"
  quit 1
end
meas tran supply find v(vdd) at=1u
if (dark_q gt supply/2) or (bright_q lt supply/2)
  echo "error: the check did not clear the dark pixel's latch and keep the lit one's"
  quit 1
end

let dac_idle = average_dac_vdd + average_dac_vddh
let boost_extra = boost_energy - dac_idle*(boost_end - wake_start)
let boost_uw = 1e6*3*boost_extra/frame_time
let dac_vdd_uw = 1e6*average_dac_vdd
let dac_vddh_uw = 1e6*average_dac_vddh
let load_vdd_uw = 1e6*average_load_vdd
let bias_uw = 1e6*average_bias
let sample_uw = 1e6*average_sample
let follower_uw = 1e6*average_follower
let column_uw = dac_vdd_uw + dac_vddh_uw + boost_uw + load_vdd_uw + bias_uw + sample_uw + follower_uw
echo "dac_vdd_uw = $&dac_vdd_uw"
echo "dac_vddh_uw = $&dac_vddh_uw"
echo "boost_uw = $&boost_uw"
echo "load_vdd_uw = $&load_vdd_uw"
echo "bias_uw = $&bias_uw"
echo "sample_uw = $&sample_uw"
echo "follower_uw = $&follower_uw"
echo "column_uw = $&column_uw"
.endc

.end
