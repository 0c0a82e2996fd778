column_load and sample_hold with the pixel array, the replica and trim_dac

.param edge=3n
.param dark={0.74*vddh+0.26*vdd} bright={0.74*vddh}
.include spice/replica.spice

* supplies and references
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
vref vref_src 0 {vdd/2}
rref vref_src vref 10k
ibias vddh ibias 0.25u

* row and column drivers outside the slice
.subckt line in out c=60f
rdrive in out 2k
cline out 0 {c}
.ends line

* blocks under test, rail at code 16
xload col col_rep ld ld_rep ibias nbias vdd vss column_load
xsample col col_rep sel smp flag_en vout flag vdd vss sample_hold
xtrim code4 code3 code2 code1 code0 wake boost cmp_en vrail cmp_en_n vdd vddh vss trim_dac
cvout vout vss 50f $ next stage
cflag flag vss 5f $ a logic input and its wire

* pixel array and replica
xpix0 pd0 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs0 vdd vddh vrail vss pixel
xpix1 pd1 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs1 vdd vddh vrail vss pixel
xpix2 pd2 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs2 vdd vddh vrail vss pixel
xpix3 pd3 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs3 vdd vddh vrail vss pixel
xpix4 pd4 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix5 pd5 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix6 pd6 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix7 pd7 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix8 pd8 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix9 pd9 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix10 pd10 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix11 pd11 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix12 pd12 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix13 pd13 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix14 pd14 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xpix15 pd15 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_idle vdd vddh vrail vss pixel
xreplica pd_rep col_rep grst_rep_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_rep frc vref vdd vddh vrail vss replica

* estimated wire loads, as in the column
ccol col vss 50f
ccolrep col_rep vss 10f
crail vrail vss 50f
crailn cmp_en_n vss 50f

* stored mantissas on rows 0 to 3, the other Cs cleared
.ic v(xpix0.cs)={dark} v(xpix1.cs)={bright} v(xpix2.cs)={dark} v(xpix3.cs)={bright} v(xpix4.cs)=0 v(xpix5.cs)=0
.ic v(xpix6.cs)=0 v(xpix7.cs)=0 v(xpix8.cs)=0 v(xpix9.cs)=0 v(xpix10.cs)=0 v(xpix11.cs)=0
.ic v(xpix12.cs)=0 v(xpix13.cs)=0 v(xpix14.cs)=0 v(xpix15.cs)=0 v(xreplica.xpixel.cs)=0

* idle lines
* grst_n stays low so that every pd sits at vdd, and arm_n starts low so that every latch has one
* operating point
vlogic_high logic_high 0 {vdd}
vlogic_low logic_low 0 0
vline_high line_high 0 {vddh}
xl_code4 logic_high code4 line c=10f
xl_code3 logic_low code3 line c=10f
xl_code2 logic_low code2 line c=10f
xl_code1 logic_low code1 line c=10f
xl_code0 logic_low code0 line c=10f
xl_wake logic_low wake line c=10f
xl_boost logic_low boost line c=10f
xl_cmp_en logic_low cmp_en line c=80f
xl_eval logic_low eval line c=80f
xl_frc logic_low frc line c=10f
xl_rs_idle logic_low rs_idle line c=10f
xl_crst_n line_high crst_n line c=80f
xl_sh_n line_high sh_n line c=80f
xl_grst_n logic_low grst_n line c=80f
xl_grst_rep_n logic_low grst_rep_n line c=10f
varm_n arm_n_drive 0 pwl(0 0 0.5u 0 {0.5u+edge} {vdd})
xl_arm_n arm_n_drive arm_n line c=80f

* mantissa rows on col from 1 us: long dark, bright, dark, long bright
vrs0 rs0_drive 0 pwl(0 0 1.01u 0 {1.01u+edge} {vddh} 40.98u {vddh} {40.98u+edge} 0)
xl_rs0 rs0_drive rs0 line c=10f
vrs1 rs1_drive 0 pwl(0 0 41.01u 0 {41.01u+edge} {vddh} 45.98u {vddh} {45.98u+edge} 0)
xl_rs1 rs1_drive rs1 line c=10f
vrs2 rs2_drive 0 pwl(0 0 46.01u 0 {46.01u+edge} {vddh} 50.98u {vddh} {50.98u+edge} 0)
xl_rs2 rs2_drive rs2 line c=10f
vsmp smp_drive 0 pwl(0 0 1.01u 0 {1.01u+edge} {vdd} 40.98u {vdd} {40.98u+edge} 0
+ 41.01u 0 {41.01u+edge} {vdd} 45.01u {vdd} {45.01u+edge} 0 46.01u 0 {46.01u+edge} {vdd} 50.01u {vdd} {50.01u+edge} 0
+ 51.01u 0 {51.01u+edge} {vdd})
xl_smp smp_drive smp line c=10f

* flag rows of 1 us from 93 us: replica reset, col reset, col kept, col reset, replica kept, replica reset
* before each row that needs it, srst_n stores a kept flag and wr with clr a reset flag in every Cs
vrs3 rs3_drive 0 pwl(0 0 51.01u 0 {51.01u+edge} {vddh} 90.98u {vddh} {90.98u+edge} 0
+ 94.01u 0 {94.01u+edge} {vddh} 94.98u {vddh} {94.98u+edge} 0 96.01u 0 {96.01u+edge} {vddh} 96.98u {vddh} {96.98u+edge} 0
+ 98.01u 0 {98.01u+edge} {vddh} 98.98u {vddh} {98.98u+edge} 0)
xl_rs3 rs3_drive rs3 line c=10f
vrs_rep rs_rep_drive 0 pwl(0 0 93.01u 0 {93.01u+edge} {vddh} 93.98u {vddh} {93.98u+edge} 0
+ 100.01u 0 {100.01u+edge} {vddh} 100.98u {vddh} {100.98u+edge} 0 102.01u 0 {102.01u+edge} {vddh} 102.98u {vddh} {102.98u+edge} 0)
xl_rs_rep rs_rep_drive rs_rep line c=10f
vsrst_n srst_n_drive 0 pwl(0 {vddh} 95.1u {vddh} {95.1u+edge} 0 95.9u 0 {95.9u+edge} {vddh}
+ 99.1u {vddh} {99.1u+edge} 0 99.9u 0 {99.9u+edge} {vddh})
xl_srst_n srst_n_drive srst_n line c=80f
vwr wr_drive 0 pwl(0 0 91.5u 0 {91.5u+edge} {vddh} 92.5u {vddh} {92.5u+edge} 0
+ 97.1u 0 {97.1u+edge} {vddh} 97.9u {vddh} {97.9u+edge} 0 101.1u 0 {101.1u+edge} {vddh} 101.9u {vddh} {101.9u+edge} 0)
xl_wr wr_drive wr line c=80f
vclr clr_drive 0 pwl(0 0 91.5u 0 {91.5u+edge} {vdd} 92.5u {vdd} {92.5u+edge} 0
+ 97.1u 0 {97.1u+edge} {vdd} 97.9u {vdd} {97.9u+edge} 0 101.1u 0 {101.1u+edge} {vdd} 101.9u {vdd} {101.9u+edge} 0)
xl_clr clr_drive clr line c=80f
vsel sel_drive 0 pwl(0 0 92.99u 0 {92.99u+edge} {vdd} 93.99u {vdd} {93.99u+edge} 0
+ 99.99u 0 {99.99u+edge} {vdd})
xl_sel sel_drive sel line c=10f
vflag_en flag_en_drive 0 pwl(0 0 92.99u 0 {92.99u+edge} {vdd})
xl_flag_en flag_en_drive flag_en line c=10f

* load legs on during every row
vld ld_drive 0 pwl(0 0 1.01u 0 {1.01u+edge} {vdd} 90.98u {vdd} {90.98u+edge} 0
+ 94.01u 0 {94.01u+edge} {vdd} 94.98u {vdd} {94.98u+edge} 0 96.01u 0 {96.01u+edge} {vdd} 96.98u {vdd} {96.98u+edge} 0
+ 98.01u 0 {98.01u+edge} {vdd} 98.98u {vdd} {98.98u+edge} 0)
xl_ld ld_drive ld line c=10f
vld_rep ld_rep_drive 0 pwl(0 0 93.01u 0 {93.01u+edge} {vdd} 93.98u {vdd} {93.98u+edge} 0
+ 100.01u 0 {100.01u+edge} {vdd} 100.98u {vdd} {100.98u+edge} 0 102.01u 0 {102.01u+edge} {vdd} 102.98u {vdd} {102.98u+edge} 0)
xl_ld_rep ld_rep_drive ld_rep line c=10f

* leg and slicer probes
* their lines ramp slowly during the transient, because a dc sweep would solve the pixel array at
* every point and fails to converge on the cold corner's floating storage nodes
iprobe vddh probe_ibias 0.25u
xprobe_load probe_col probe_rep probe_ld probe_ld_rep probe_ibias probe_nbias vdd vss column_load
vprobe_col probe_col vss pwl(0 0 100u 1.2)
vprobe_rep probe_rep vss 1
vprobe_ld probe_ld vss {vdd}
vprobe_ld_rep probe_ld_rep vss 0

* slicer idle on a staircase of 0.2 V steps, then enabled on a ramp
* the idle current is read at the end of each step, because a ramp's coupling current through the
* multiplexer's junctions would swamp it
vprobe_supply probe_supply vss {vdd}
vprobe_in probe_in vss pwl(0 0 7u 0 {7u+edge} 0.2 14u 0.2 {14u+edge} 0.4 21u 0.4 {21u+edge} 0.6 28u 0.6 {28u+edge} 0.8
+ 35u 0.8 {35u+edge} 1.0 42u 1.0 {42u+edge} 1.2 50u 1.2 51u 0 52u 0 103u 1.2)
vprobe_en probe_en vss pwl(0 0 51u 0 {51u+edge} {vdd})
xprobe_sample probe_in probe_in vss probe_supply probe_en probe_vout probe_flag probe_supply vss sample_hold
cprobe_vout probe_vout vss 50f
cprobe_flag probe_flag vss 5f

.option method=gear reltol=1e-4

.control
save vout flag vdd probe_col probe_nbias probe_in probe_vout probe_flag i(vprobe_col) i(vprobe_rep) i(vprobe_supply)
tran 5n 103.5u 0 20n

* leg current against the line
let leg = -i(vprobe_col)
let off_leg = -i(vprobe_rep)
meas tran leg_low find leg when v(probe_col)=0.1
meas tran leg_high find leg when v(probe_col)=1.0
meas tran leg_off find off_leg at=90u
meas tran nbias_level find v(probe_nbias) at=50u
meas tran leg_matched find leg when v(probe_col)=$&nbias_level
let knee_current = 0.9*leg_matched
meas tran leg_knee find v(probe_col) when leg=$&knee_current cross=1
let leg_ua_100mv = 1e6*leg_low
let leg_ua_1v = 1e6*leg_high
let leg_off_na = 1e9*leg_off
echo "leg_ua_100mv = $&leg_ua_100mv"
echo "leg_ua_1v = $&leg_ua_1v"
echo "leg_knee_v = $&leg_knee"
echo "leg_off_na = $&leg_off_na"

* slicer idle state and trip, against its own input
let supply_current = -i(vprobe_supply)
let idle_steps = vector(7)
foreach step 0 1 2 3 4 5 6
  let settled = 6.9e-6 + 7e-6*$step
  meas tran idle_step find supply_current at=$&settled
  let idle_steps[$step] = idle_step
end
let idle_supply = vecmax(idle_steps)
meas tran flag_idle max v(probe_flag) from=1u to=50u
let idle_supply_na = 1e9*idle_supply
echo "idle_supply_na = $&idle_supply_na"
echo "flag_idle_v = $&flag_idle"
meas tran supply_level find v(vdd) at=0.5u
let vdd_half = supply_level/2
meas tran slicer_trip find v(probe_vout) when v(probe_flag)=$&vdd_half rise=1 from=53u
set trip_level = "$&slicer_trip"
echo "slicer_trip_v = $&slicer_trip"

* flag rows
meas tran vdd_level find v(vdd) at=0.5u
let half = vdd_level/2
meas tran flag_row0 find v(flag) at=93.91u
meas tran flag_row1 find v(flag) at=94.91u
meas tran flag_row2 find v(flag) at=96.91u
meas tran flag_row3 find v(flag) at=98.91u
meas tran flag_row4 find v(flag) at=100.91u
meas tran flag_row5 find v(flag) at=102.91u
meas tran kept_level find v(vout) at=96.91u
meas tran reset_level find v(vout) at=98.91u
let right = (flag_row0 lt half) and (flag_row1 lt half) and (flag_row2 gt half) and (flag_row3 lt half) and (flag_row4 gt half) and (flag_row5 lt half)

* mantissa rows
meas tran dark_first find v(vout) at=5.01u
meas tran dark_settled find v(vout) at=40.97u
meas tran bright_step find v(vout) at=45.01u
meas tran bright_held find v(vout) at=45.5u
meas tran dark_step find v(vout) at=50.01u
meas tran bright_first find v(vout) at=55.01u
meas tran bright_settled find v(vout) at=90.97u
let errors = vector(4)
let errors[0] = abs(dark_first - dark_settled)
let errors[1] = abs(bright_step - bright_settled)
let errors[2] = abs(dark_step - dark_settled)
let errors[3] = abs(bright_first - bright_settled)

let trip_position = ($trip_level - reset_level)/(kept_level - reset_level)
let mantissa_error_mv = 1e3*vecmax(errors)
let hold_step_mv = 1e3*(bright_held - bright_step)
echo "flag_kept_v = $&kept_level"
echo "flag_reset_v = $&reset_level"
echo "trip_position = $&trip_position"
echo "flag_ok = $&right"
echo "mantissa_error_mv = $&mantissa_error_mv"
echo "hold_step_mv = $&hold_step_mv"
.endc

.end
