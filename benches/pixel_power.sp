molsnap pixel power: one compressed frame and the integrate state of a single pixel

.param edge=3n
.param frame_time=33.3m

* compressed frame
* the frame begins with the transfer, so that it ends in the integrate state. pd integrates for 30 us
* before each of the first two checks and 5 us before the third, so that 1 nA takes it below the trip
* at the first two only, at every corner.
.param transfer=10u
.param check1=42u check2=75u check3=83u
.param finish={check3+9u}
.param settled={finish+20u}
.param stop={settled+10u}
.param photo=1n

* supplies and pixel pin probes
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
vprobe_vdd vdd pixel_vdd 0
vprobe_vddh vddh pixel_vddh 0
vprobe_rail vrail pixel_rail 0
ibias vddh ibias 0.25u

* row and column drivers outside the slice
.subckt line in out c=60f
rdrive in out 2k
cline out 0 {c}
.ends line

* pixel under test
xpixel pd col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs pixel_vdd pixel_vddh pixel_rail vss pixel

* photocurrent
* it stops at the end of the frame so that pd idles mid-range instead of resting on its diode
ipd pd vss pwl(0 {photo} {finish} {photo} {finish+edge} 0)

* column line and its load
xload col col_rep ld ld_rep ibias nbias vdd vss column_load
ccol col vss 50f $ column line, 256 um of metal 2 as in the column
ccol_rep col_rep vss 10f $ replica line as in the column
xl_ld_rep logic_low ld_rep line c=10f

* rail at code 16
xtrim code4 code3 code2 code1 code0 wake boost cmp_en vrail cmp_en_n vdd vddh vss trim_dac
crail vrail vss 50f $ rail wire as in the column
crail_n cmp_en_n vss 50f $ header line wire as in the column
vlogic_high logic_high 0 {vdd}
vlogic_low logic_low 0 0
xl_code4 logic_high code4 line c=10f
xl_code3 logic_low code3 line c=10f
xl_code2 logic_low code2 line c=10f
xl_code1 logic_low code1 line c=10f
xl_code0 logic_low code0 line c=10f

* frame start
* the first low pulse on grst_n and arm_n only prepares pd and the latch for the transfer
vgrst_n grst_n_drive 0 pwl(0 0 2u 0 {2u+edge} {vddh}
+ {transfer+3u} {vddh} {transfer+3u+edge} 0 {transfer+5u} 0 {transfer+5u+edge} {vddh})
xl_grst_n grst_n_drive grst_n line c=80f
varm_n arm_n_drive 0 pwl(0 0 2u 0 {2u+edge} {vdd}
+ {transfer+3u} {vdd} {transfer+3u+edge} 0 {transfer+5u} 0 {transfer+5u+edge} {vdd})
xl_arm_n arm_n_drive arm_n line c=80f

* transfer
vsh_n sh_n_drive 0 pwl(0 {vddh} {transfer+2u} {vddh} {transfer+2u+edge} 0 {transfer+2.5u} 0 {transfer+2.5u+edge} {vddh})
xl_sh_n sh_n_drive sh_n line c=80f

* storage precharge, at the transfer and at each check
vsrst_n srst_n_drive 0 pwl(0 {vddh}
+ {transfer} {vddh} {transfer+edge} 0 {transfer+1u} 0 {transfer+1u+edge} {vddh}
+ {check1+1u} {vddh} {check1+1u+edge} 0 {check1+2u} 0 {check1+2u+edge} {vddh}
+ {check2+1u} {vddh} {check2+1u+edge} 0 {check2+2u} 0 {check2+2u+edge} {vddh}
+ {check3+1u} {vddh} {check3+1u+edge} 0 {check3+2u} 0 {check3+2u+edge} {vddh})
xl_srst_n srst_n_drive srst_n line c=80f

* checks
vwake wake_drive 0 pwl(0 0
+ {check1-1u} 0 {check1-1u+edge} {vdd} {check1+5u} {vdd} {check1+5u+edge} 0
+ {check2-1u} 0 {check2-1u+edge} {vdd} {check2+5u} {vdd} {check2+5u+edge} 0
+ {check3-1u} 0 {check3-1u+edge} {vdd} {check3+5u} {vdd} {check3+5u+edge} 0)
xl_wake wake_drive wake line c=10f
vboost boost_drive 0 pwl(0 0
+ {check1} 0 {check1+edge} {vdd} {check1+5u} {vdd} {check1+5u+edge} 0
+ {check2} 0 {check2+edge} {vdd} {check2+5u} {vdd} {check2+5u+edge} 0
+ {check3} 0 {check3+edge} {vdd} {check3+5u} {vdd} {check3+5u+edge} 0)
xl_boost boost_drive boost line c=10f
vcmp_en cmp_en_drive 0 pwl(0 0
+ {check1+2u} 0 {check1+2u+edge} {vdd} {check1+5u} {vdd} {check1+5u+edge} 0
+ {check2+2u} 0 {check2+2u+edge} {vdd} {check2+5u} {vdd} {check2+5u+edge} 0
+ {check3+2u} 0 {check3+2u+edge} {vdd} {check3+5u} {vdd} {check3+5u+edge} 0)
xl_cmp_en cmp_en_drive cmp_en line c=80f
veval eval_drive 0 pwl(0 0
+ {check1+3u} 0 {check1+3u+edge} {vdd} {check1+4u} {vdd} {check1+4u+edge} 0
+ {check2+3u} 0 {check2+3u+edge} {vdd} {check2+4u} {vdd} {check2+4u+edge} 0
+ {check3+3u} 0 {check3+3u+edge} {vdd} {check3+4u} {vdd} {check3+4u+edge} 0)
xl_eval eval_drive eval line c=80f
vcrst_n crst_n_drive 0 pwl(0 {vddh}
+ {check1+5u} {vddh} {check1+5u+edge} 0 {check1+6u} 0 {check1+6u+edge} {vddh}
+ {check2+5u} {vddh} {check2+5u+edge} 0 {check2+6u} 0 {check2+6u+edge} {vddh}
+ {check3+5u} {vddh} {check3+5u+edge} 0 {check3+6u} 0 {check3+6u+edge} {vddh})
xl_crst_n crst_n_drive crst_n line c=80f

* flag writes and clears
* the run opens with the clear that ends every frame, so Cs starts driven to ground and the operating
* point solves without a floating storage node
vwr wr_drive 0 pwl(0 {vddh} 1u {vddh} {1u+edge} 0
+ {transfer+16u} 0 {transfer+16u+edge} {vddh} {transfer+17u} {vddh} {transfer+17u+edge} 0
+ {check1+5u} 0 {check1+5u+edge} {vddh} {check1+6u} {vddh} {check1+6u+edge} 0
+ {check1+7u} 0 {check1+7u+edge} {vddh} {check1+8u} {vddh} {check1+8u+edge} 0
+ {check2+5u} 0 {check2+5u+edge} {vddh} {check2+6u} {vddh} {check2+6u+edge} 0
+ {check2+7u} 0 {check2+7u+edge} {vddh} {check2+8u} {vddh} {check2+8u+edge} 0
+ {check3+5u} 0 {check3+5u+edge} {vddh} {check3+6u} {vddh} {check3+6u+edge} 0
+ {check3+7u} 0 {check3+7u+edge} {vddh} {check3+8u} {vddh} {check3+8u+edge} 0)
xl_wr wr_drive wr line c=80f
vclr clr_drive 0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0
+ {transfer+16u} 0 {transfer+16u+edge} {vdd} {transfer+17u} {vdd} {transfer+17u+edge} 0
+ {check1+7u} 0 {check1+7u+edge} {vdd} {check1+8u} {vdd} {check1+8u+edge} 0
+ {check2+7u} 0 {check2+7u+edge} {vdd} {check2+8u} {vdd} {check2+8u+edge} 0
+ {check3+7u} 0 {check3+7u+edge} {vdd} {check3+8u} {vdd} {check3+8u+edge} 0)
xl_clr clr_drive clr line c=80f

* reads, the mantissa row and one flag row per check
vrs rs_drive 0 pwl(0 0
+ {transfer+6u} 0 {transfer+6u+edge} {vddh} {transfer+16u} {vddh} {transfer+16u+edge} 0
+ {check1+6u} 0 {check1+6u+edge} {vddh} {check1+7u} {vddh} {check1+7u+edge} 0
+ {check2+6u} 0 {check2+6u+edge} {vddh} {check2+7u} {vddh} {check2+7u+edge} 0
+ {check3+6u} 0 {check3+6u+edge} {vddh} {check3+7u} {vddh} {check3+7u+edge} 0)
xl_rs rs_drive rs line c=10f
vld ld_drive 0 pwl(0 0
+ {transfer+6u} 0 {transfer+6u+edge} {vdd} {transfer+16u} {vdd} {transfer+16u+edge} 0
+ {check1+6u} 0 {check1+6u+edge} {vdd} {check1+7u} {vdd} {check1+7u+edge} 0
+ {check2+6u} 0 {check2+6u+edge} {vdd} {check2+7u} {vdd} {check2+7u+edge} 0
+ {check3+6u} 0 {check3+6u+edge} {vdd} {check3+7u} {vdd} {check3+7u+edge} 0)
xl_ld ld_drive ld line c=10f

* the default gmin of 1 pS would add about a picoampere per junction to the integrate state. trtol is
* tightened because at the default the latch once flipped at a wake at the fast corner with no device
* current to drive it.
.option method=gear reltol=1e-4 gmin=1e-15 trtol=1

.csparam transfer={transfer} finish={finish} settled={settled} stop={stop}
.csparam check1={check1} check2={check2} check3={check3}
.csparam frame_time={frame_time} vddh_level={vddh}

.control
save pd col vrail xpixel.cs xpixel.q vdd vddh i(vprobe_vdd) i(vprobe_vddh) i(vprobe_rail)
tran 2n $&stop 0 20n

let power_vdd = v(vdd)*i(vprobe_vdd)
let power_vddh = v(vddh)*i(vprobe_vddh)
let power_rail = v(vrail)*i(vprobe_rail)
let current_vdd = i(vprobe_vdd)
let current_vddh = i(vprobe_vddh)
let current_rail = i(vprobe_rail)
let missed = 0

* frame energy and integrate state
foreach pin vdd vddh rail
  let energy_{$pin} = 1e30
  meas tran energy_{$pin} integ power_{$pin} from=$&transfer to=$&finish
  let idle_{$pin} = 1e30
  meas tran idle_{$pin} avg current_{$pin} from=$&settled to=$&stop
  let idle_power_{$pin} = 1e30
  meas tran idle_power_{$pin} avg power_{$pin} from=$&settled to=$&stop
  let missed = missed + (energy_{$pin} eq 1e30) + (idle_{$pin} eq 1e30) + (idle_power_{$pin} eq 1e30)
end

* stored flags, low where the check reset pd
foreach k 1 2 3
  let read = check{$k} + 6.5u
  let flag{$k} = 1e30
  meas tran flag{$k} find v(xpixel.cs) at=$&read
  let missed = missed + (flag{$k} eq 1e30)
end

if missed > 0
  echo "error: a measure found nothing"
  quit 1
end
let threshold = vddh_level/2
let resets = (flag1 lt threshold) + (flag2 lt threshold) + (flag3 lt threshold)
if (flag1 gt threshold) or (flag2 gt threshold) or (flag3 lt threshold)
  echo "error: the pixel did not reset at exactly the first two checks"
  quit 1
end

let active = finish - transfer
let frame_energy = energy_vdd + energy_vddh + energy_rail
let integrate_power = idle_power_vdd + idle_power_vddh + idle_power_rail
let pixel_power = (frame_energy + integrate_power*(frame_time - active))/frame_time

let frame_energy_pj = 1e12*frame_energy
let frame_vdd_pj = 1e12*energy_vdd
let frame_vddh_pj = 1e12*energy_vddh
let frame_rail_pj = 1e12*energy_rail
let integrate_pa = 1e12*(idle_vdd + idle_vddh + idle_rail)
let integrate_vdd_pa = 1e12*idle_vdd
let integrate_vddh_pa = 1e12*idle_vddh
let integrate_rail_pa = 1e12*idle_rail
let active_us = 1e6*active
let pixel_nw = 1e9*pixel_power
echo "resets = $&resets"
echo "active_us = $&active_us"
echo "frame_energy_pj = $&frame_energy_pj"
echo "frame_vdd_pj = $&frame_vdd_pj"
echo "frame_vddh_pj = $&frame_vddh_pj"
echo "frame_rail_pj = $&frame_rail_pj"
echo "integrate_pa = $&integrate_pa"
echo "integrate_vdd_pa = $&integrate_vdd_pa"
echo "integrate_vddh_pa = $&integrate_vddh_pa"
echo "integrate_rail_pa = $&integrate_rail_pa"
echo "pixel_nw = $&pixel_nw"
.endc

.end
