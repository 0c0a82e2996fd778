molsnap column power at a 100 kHz row rate

.param edge=3n
.param row=10u
.param frame_time=33.3m
.param dark={0.74*vddh+0.26*vdd} bright={0.74*vddh}

* rows start at 2 us, two settle and four are measured, the boost interval follows
.param rows_start={2u+2*row}
.param rows_end={2u+6*row}
.param boost_start={rows_end+2u}
.param boost_end={boost_start+7u}
.param stop={2u+7*row}

* supplies and block pin probes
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

* column blocks
xload col col_rep ld ld_rep ibias nbias load_vdd vss column_load
xsample col col_rep sel smp flag_en vout flag sample_vdd vss sample_hold
xtrim code4 code3 code2 code1 code0 boost cmp_en nbias vrail cmp_en_n dac_vdd dac_vddh vss trim_dac
ccol col vss 50f $ column line, 256 um of metal 2 as in the column
ccol_rep col_rep vss 10f $ replica line as in the column
crail vrail vss 50f $ rail wire as in the column
crail_n cmp_en_n vss 50f $ header line wire as in the column
cvout vout vss 50f $ next stage
cflag flag vss 5f $ a logic input and its wire

* stand-in pixels on alternate rows
* the follower gates stand for Cs, so the stored levels are bench voltages
vdark gate_even 0 {dark}
vbright gate_odd 0 {bright}
xfollower_even follower_supply gate_even source_even vss sg13_hv_nmos w=0.6u l=0.45u $ the pixel's follower
xselect_even source_even rs_even col vss sg13_hv_nmos w=0.6u l=0.45u $ the pixel's row select
xfollower_odd follower_supply gate_odd source_odd vss sg13_hv_nmos w=0.6u l=0.45u $ the pixel's follower
xselect_odd source_odd rs_odd col vss sg13_hv_nmos w=0.6u l=0.45u $ the pixel's row select

* code 16
vlogic_high logic_high 0 {vdd}
vlogic_low logic_low 0 0
rcode4 logic_high code4 2k
rcode3 logic_low code3 2k
rcode2 logic_low code2 2k
rcode1 logic_low code1 2k
rcode0 logic_low code0 2k

* idle lines
rsel logic_low sel 2k
rflag_en logic_low flag_en 2k
rld_rep logic_low ld_rep 2k

* mantissa rows
vrs_even rs_even_drive 0 pulse(0 {vddh} 2u {edge} {edge} {row-edge} {2*row})
rrs_even rs_even_drive rs_even 2k
vrs_odd rs_odd_drive 0 pulse(0 {vddh} {2u+row} {edge} {edge} {row-edge} {2*row})
rrs_odd rs_odd_drive rs_odd 2k
vld ld_drive 0 pwl(0 0 2u 0 {2u+edge} {vdd})
rld ld_drive ld 2k
vsmp smp_drive 0 pulse(0 {vdd} 2u {edge} {edge} {row-1u-edge} {row})
rsmp smp_drive smp 2k

* one check
vboost boost_drive 0 pwl(0 0 {boost_start} 0 {boost_start+edge} {vdd} {boost_start+5u} {vdd} {boost_start+5u+edge} 0)
rboost boost_drive boost 2k
vcmp_en cmp_en_drive 0 pwl(0 0 {boost_start+2u} 0 {boost_start+2u+edge} {vdd} {boost_start+5u} {vdd} {boost_start+5u+edge} 0)
rcmp_en cmp_en_drive cmp_en 2k

.option method=gear reltol=1e-4

.csparam rows_start={rows_start} rows_end={rows_end} boost_start={boost_start} boost_end={boost_end} stop={stop}
.csparam frame_time={frame_time}

.control
save vdd vddh col vout vrail i(vprobe_dac_vdd) i(vprobe_dac_vddh) i(vprobe_load_vdd) i(vprobe_bias)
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

* one boost is simulated, and its energy above the idle draw is counted three times per 33.3 ms frame
* in place of a whole frame
let boost_energy = 1e30
meas tran boost_energy integ power_dac from=$&boost_start to=$&boost_end
let missed = missed + (boost_energy eq 1e30)

if missed > 0
  echo "error: a measure found nothing"
  quit 1
end

let dac_idle = average_dac_vdd + average_dac_vddh
let boost_extra = boost_energy - dac_idle*(boost_end - boost_start)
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
