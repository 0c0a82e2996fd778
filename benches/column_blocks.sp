column_load and sample_hold with stand-in pixels

.param edge=3n
.param kept={vddh} reset=0
.param dark={0.74*vddh+0.26*vdd} bright={0.74*vddh}

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
ibias vddh ibias 0.25u

* blocks under test
xload col col_rep ld ld_rep ibias nbias vdd vss column_load
xsample col col_rep sel smp flag_en vout flag vdd vss sample_hold
cvout vout vss 50f
cflag flag vss 5f

* stand-in pixels
* the follower gates stand for Cs, so the levels are bench voltages
xfollower_col vddh gate_col source_col vss sg13_hv_nmos w=0.6u l=0.45u
xselect_col source_col rs col vss sg13_hv_nmos w=0.6u l=0.45u
ccol col vss 0.3p
xfollower_rep vddh gate_rep source_rep vss sg13_hv_nmos w=0.6u l=0.45u
xselect_rep source_rep rs_rep col_rep vss sg13_hv_nmos w=0.6u l=0.45u
ccol_rep col_rep vss 0.3p

* stored levels
* flag rows 0 to 5 (1 us each), then long dark, bright, dark, long bright
vgate_col gate_col 0 pwl(0 {reset} 1.99u {reset} {1.99u+edge} {kept} 2.99u {kept} {2.99u+edge} {reset}
+ 5.99u {reset} {5.99u+edge} {dark} 45.99u {dark} {45.99u+edge} {bright} 50.99u {bright} {50.99u+edge} {dark}
+ 55.99u {dark} {55.99u+edge} {bright})
vgate_rep gate_rep 0 pwl(0 {reset} 3.99u {reset} {3.99u+edge} {kept} 4.99u {kept} {4.99u+edge} {reset})

* row and load controls
vrs rs_drive 0 pwl(0 0 1.01u 0 {1.01u+edge} {vddh} 1.98u {vddh} {1.98u+edge} 0
+ 2.01u 0 {2.01u+edge} {vddh} 2.98u {vddh} {2.98u+edge} 0 3.01u 0 {3.01u+edge} {vddh} 3.98u {vddh} {3.98u+edge} 0
+ 6.01u 0 {6.01u+edge} {vddh} 45.98u {vddh} {45.98u+edge} 0 46.01u 0 {46.01u+edge} {vddh} 50.98u {vddh} {50.98u+edge} 0
+ 51.01u 0 {51.01u+edge} {vddh} 55.98u {vddh} {55.98u+edge} 0 56.01u 0 {56.01u+edge} {vddh} 95.98u {vddh} {95.98u+edge} 0)
rrs rs_drive rs 2k
crs rs vss 50f
vld ld_drive 0 pwl(0 0 1.01u 0 {1.01u+edge} {vdd} 1.98u {vdd} {1.98u+edge} 0
+ 2.01u 0 {2.01u+edge} {vdd} 2.98u {vdd} {2.98u+edge} 0 3.01u 0 {3.01u+edge} {vdd} 3.98u {vdd} {3.98u+edge} 0
+ 6.01u 0 {6.01u+edge} {vdd} 45.98u {vdd} {45.98u+edge} 0 46.01u 0 {46.01u+edge} {vdd} 50.98u {vdd} {50.98u+edge} 0
+ 51.01u 0 {51.01u+edge} {vdd} 55.98u {vdd} {55.98u+edge} 0 56.01u 0 {56.01u+edge} {vdd} 95.98u {vdd} {95.98u+edge} 0)
rld ld_drive ld 2k
cld ld vss 20f
vrs_rep rs_rep_drive 0 pwl(0 0 0.01u 0 {0.01u+edge} {vddh} 0.98u {vddh} {0.98u+edge} 0
+ 4.01u 0 {4.01u+edge} {vddh} 5.98u {vddh} {5.98u+edge} 0)
rrs_rep rs_rep_drive rs_rep 2k
crs_rep rs_rep vss 50f
vld_rep ld_rep_drive 0 pwl(0 0 0.01u 0 {0.01u+edge} {vdd} 0.98u {vdd} {0.98u+edge} 0
+ 4.01u 0 {4.01u+edge} {vdd} 5.98u {vdd} {5.98u+edge} 0)
rld_rep ld_rep_drive ld_rep 2k
cld_rep ld_rep vss 20f

* readout controls
vsel sel_drive 0 pwl(0 {vdd} 0.99u {vdd} {0.99u+edge} 0 3.99u 0 {3.99u+edge} {vdd} 5.99u {vdd} {5.99u+edge} 0)
rsel sel_drive sel 2k
csel sel vss 20f
vsmp smp_drive 0 pwl(0 {vdd} 5.99u {vdd} {5.99u+edge} 0 6.01u 0 {6.01u+edge} {vdd} 45.98u {vdd} {45.98u+edge} 0
+ 46.01u 0 {46.01u+edge} {vdd} 50.01u {vdd} {50.01u+edge} 0 51.01u 0 {51.01u+edge} {vdd} 55.01u {vdd} {55.01u+edge} 0
+ 56.01u 0 {56.01u+edge} {vdd})
rsmp smp_drive smp 2k
csmp smp vss 20f
vflag_en flag_en_drive 0 pwl(0 {vdd} 5.99u {vdd} {5.99u+edge} 0)
rflag_en flag_en_drive flag_en 2k
cflag_en flag_en vss 20f

* leg probe
iprobe vddh probe_ibias 0.25u
xprobe_load probe_col probe_rep probe_ld probe_ld_rep probe_ibias probe_nbias vdd vss column_load
vprobe_col probe_col vss 0.5
vprobe_rep probe_rep vss 1
vprobe_ld probe_ld vss {vdd}
vprobe_ld_rep probe_ld_rep vss 0

* slicer probe
vprobe_supply probe_supply vss {vdd}
vprobe_in probe_in vss 0.5
vprobe_en probe_en vss {vdd}
xprobe_sample probe_in probe_in vss probe_supply probe_en probe_vout probe_flag probe_supply vss sample_hold
cprobe_vout probe_vout vss 50f
cprobe_flag probe_flag vss 5f

.option method=gear reltol=1e-4

.control
* leg current against the line
dc vprobe_col 0 1.2 2m
let leg = -i(vprobe_col)
let off_leg = -i(vprobe_rep)
meas dc leg_low find leg at=0.1
meas dc leg_high find leg at=1.0
meas dc leg_off find off_leg at=1.0
meas dc nbias_level find v(probe_nbias) at=0.5
meas dc leg_matched find leg at=$&nbias_level
let knee_current = 0.9*leg_matched
meas dc leg_knee when leg=$&knee_current cross=1
let leg_ua_100mv = 1e6*leg_low
let leg_ua_1v = 1e6*leg_high
let leg_off_na = 1e9*leg_off
echo "leg_ua_100mv = $&leg_ua_100mv"
echo "leg_ua_1v = $&leg_ua_1v"
echo "leg_knee_v = $&leg_knee"
echo "leg_off_na = $&leg_off_na"

* slicer trip and idle state
dc vprobe_in 0 1.2 1m
meas dc supply_level find v(vdd) at=0.5
let vdd_half = supply_level/2
meas dc slicer_trip when v(probe_flag)=$&vdd_half cross=1
set trip_level = "$&slicer_trip"
echo "slicer_trip_v = $&slicer_trip"
alter vprobe_en dc=0
dc vprobe_in 0 1.2 5m
let supply_current = -i(vprobe_supply)
meas dc idle_supply max supply_current
meas dc flag_idle max v(probe_flag)
let idle_supply_na = 1e9*idle_supply
echo "idle_supply_na = $&idle_supply_na"
echo "flag_idle_v = $&flag_idle"

* flag and mantissa rows
save vout flag vdd
tran 5n 96.5u 0 20n
meas tran vdd_level find v(vdd) at=0.5u
let half = vdd_level/2
meas tran flag_row0 find v(flag) at=0.91u
meas tran flag_row1 find v(flag) at=1.91u
meas tran flag_row2 find v(flag) at=2.91u
meas tran flag_row3 find v(flag) at=3.91u
meas tran flag_row4 find v(flag) at=4.91u
meas tran flag_row5 find v(flag) at=5.91u
meas tran kept_level find v(vout) at=2.91u
meas tran reset_level find v(vout) at=3.91u
let right = (flag_row0 lt half) and (flag_row1 lt half) and (flag_row2 gt half) and (flag_row3 lt half) and (flag_row4 gt half) and (flag_row5 lt half)

meas tran dark_first find v(vout) at=10.01u
meas tran dark_settled find v(vout) at=45.97u
meas tran bright_step find v(vout) at=50.01u
meas tran bright_held find v(vout) at=50.5u
meas tran dark_step find v(vout) at=55.01u
meas tran bright_first find v(vout) at=60.01u
meas tran bright_settled find v(vout) at=95.97u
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
