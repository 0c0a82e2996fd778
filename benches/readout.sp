readout chain transfer curve from the storage node to vout

.param edge=3n
.param row=8u
.param dark={0.74*vddh+0.26*vdd} bright={0.74*vddh}
* the frame's dimmest pixel moves pd by 0.1125 vdd, about 27 mV at vout
.param dim={0.26*0.1125*vdd}
.param swing={dark-bright}

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
vvrail vrail 0 {vdd}
ibias vddh ibias 0.25u

* chain
xpixel pd col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs vdd vddh vrail vss pixel
xload col col_rep ld ld_rep ibias nbias vdd vss column_load
xsample col col_rep sel smp flag_en vout flag vdd vss sample_hold
ccol col vss 80f $ 256 um of metal 2 and the select junctions of fifteen idle pixels, estimated
ccol_rep col_rep vss 10f $ replica line
cvout vout vss 50f $ next stage
cflag flag vss 5f $ a logic input and its wire

* stored levels
* each row reads cs, then the storage reset and the shutter write the next level from pd
* read 0 warms up, reads 1 to 3 lie at and just below the dark level, reads 4 to 13 step down to bright
* cs starts at the dark level, so the operating point has no floating storage node
.ic v(xpixel.cs)={dark}
vlevel level 0 pwl(0 {dark}
+ {0*row+5u} {dark} {0*row+5u+edge} {dark}
+ {1*row+5u} {dark} {1*row+5u+edge} {dark-dim/2}
+ {2*row+5u} {dark-dim/2} {2*row+5u+edge} {dark-dim}
+ {3*row+5u} {dark-dim} {3*row+5u+edge} {dark-0.1*swing}
+ {4*row+5u} {dark-0.1*swing} {4*row+5u+edge} {dark-0.2*swing}
+ {5*row+5u} {dark-0.2*swing} {5*row+5u+edge} {dark-0.3*swing}
+ {6*row+5u} {dark-0.3*swing} {6*row+5u+edge} {dark-0.4*swing}
+ {7*row+5u} {dark-0.4*swing} {7*row+5u+edge} {dark-0.5*swing}
+ {8*row+5u} {dark-0.5*swing} {8*row+5u+edge} {dark-0.6*swing}
+ {9*row+5u} {dark-0.6*swing} {9*row+5u+edge} {dark-0.7*swing}
+ {10*row+5u} {dark-0.7*swing} {10*row+5u+edge} {dark-0.8*swing}
+ {11*row+5u} {dark-0.8*swing} {11*row+5u+edge} {dark-0.9*swing}
+ {12*row+5u} {dark-0.9*swing} {12*row+5u+edge} {bright})
rlevel level pd 2k

* idle pixel controls
* arm_n starts low so that the latch has one operating point
vgrst_n grst_n_drive 0 {vddh}
rgrst_n grst_n_drive grst_n 2k
cgrst_n grst_n vss 80f
vcrst_n crst_n_drive 0 {vddh}
rcrst_n crst_n_drive crst_n 2k
ccrst_n crst_n vss 80f
varm_n arm_n_drive 0 pwl(0 0 0.5u 0 {0.5u+edge} {vdd})
rarm_n arm_n_drive arm_n 2k
carm_n arm_n vss 80f
vcmp_en cmp_en_drive 0 0
rcmp_en cmp_en_drive cmp_en 2k
ccmp_en cmp_en vss 80f
vcmp_en_n cmp_en_n_drive 0 {vdd}
rcmp_en_n cmp_en_n_drive cmp_en_n 2k
ccmp_en_n cmp_en_n vss 80f
veval eval_drive 0 0
reval eval_drive eval 2k
ceval eval vss 80f
vwr wr_drive 0 0
rwr wr_drive wr 2k
cwr wr vss 80f
vclr clr_drive 0 0
rclr clr_drive clr 2k
cclr clr vss 80f
vidle idle 0 0
rsel idle sel 2k
csel sel vss 10f
rld_rep idle ld_rep 2k
cld_rep ld_rep vss 10f
rflag_en idle flag_en 2k
cflag_en flag_en vss 10f

* row timing
* read from 0 to 5 us with 4 us of tracking, storage reset 5.3 to 6.3 us, shutter 6.6 to 7.6 us
vrs rs_drive 0 pulse({vddh} 0 5u {edge} {edge} {row-5u-edge} {row})
rrs rs_drive rs 2k
crs rs vss 10f
vld ld_drive 0 pulse({vdd} 0 5u {edge} {edge} {row-5u-edge} {row})
rld ld_drive ld 2k
cld ld vss 10f
vsmp smp_drive 0 pulse({vdd} 0 4u {edge} {edge} {row-4u-edge} {row})
rsmp smp_drive smp 2k
csmp smp vss 10f
vsrst_n srst_n_drive 0 pulse({vddh} 0 5.3u {edge} {edge} {1u-edge} {row})
rsrst_n srst_n_drive srst_n 2k
csrst_n srst_n vss 80f
vsh_n sh_n_drive 0 pulse({vddh} 0 6.6u {edge} {edge} {1u-edge} {row})
rsh_n sh_n_drive sh_n 2k
csh_n sh_n vss 80f

.option method=gear reltol=1e-5

.csparam row={row} stop={14*row}

.control
save vout xpixel.cs
tran 5n $&stop 0 20n

* cs and the held vout at 0.8 of each hold, on a 5 ns grid
linearize v(xpixel.cs) v(vout)
let reads = 14
let stored = vector(reads)
let held = vector(reads)
let k = 0
while k < reads
  let at = k*row + 4.8u
  let index = floor(at/5n + 0.5)
  if abs(time[index] - at) > 1n
    echo "error: no sample at the read of row $&k"
    quit 1
  end
  let stored[k] = v(xpixel.cs)[index]
  let held[k] = v(vout)[index]
  let k = k + 1
end

* mantissas against the dark read
let signal = stored[1] - stored[1,13]
let mantissa = held[1] - held[1,13]
let dark_gain = mantissa[1]/signal[1]
let full_gain = mantissa[12]/signal[12]
let gain_error = 100*(dark_gain/full_gain - 1)

* least-squares line through the origin, where dark subtraction puts every mantissa
let slope = mean(signal*mantissa)/mean(signal*signal)
let dim_error = 100*(mantissa[2]/(slope*signal[2]) - 1)

let readout_gain_error_pct = abs(gain_error)
let dim_mantissa_error_pct = abs(dim_error)
let dim_mantissa_mv = 1e3*mantissa[2]
let swing_mv = 1e3*mantissa[12]
let dark_v = held[1]
let bright_v = held[13]
echo "signed errors: dark-level gain $&gain_error %, dim mantissa $&dim_error %"
echo "full_gain = $&full_gain"
echo "readout_gain_error_pct = $&readout_gain_error_pct"
echo "dim_mantissa_error_pct = $&dim_mantissa_error_pct"
echo "dim_mantissa_mv = $&dim_mantissa_mv"
echo "swing_mv = $&swing_mv"
echo "dark_v = $&dark_v"
echo "bright_v = $&bright_v"
.endc

.end
