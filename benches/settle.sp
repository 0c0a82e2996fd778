column settling with the pixel tile, 14 more pixels, the replica, column_load, sample_hold and trim_dac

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

* pixels on col
xdut pd0 pd1 pd2 pd3 col col_next grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs0 rs1 vdd vddh vrail vss pixel_tile
xp4 pd4 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs2 vdd vddh vrail vss pixel
xp5 pd5 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs3 vdd vddh vrail vss pixel
xp6 pd6 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs4 vdd vddh vrail vss pixel
xp7 pd7 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs5 vdd vddh vrail vss pixel
xp8 pd8 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs6 vdd vddh vrail vss pixel
xp9 pd9 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs7 vdd vddh vrail vss pixel
xp10 pd10 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs8 vdd vddh vrail vss pixel
xp11 pd11 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs9 vdd vddh vrail vss pixel
xp12 pd12 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs10 vdd vddh vrail vss pixel
xp13 pd13 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs11 vdd vddh vrail vss pixel
xp14 pd14 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs12 vdd vddh vrail vss pixel
xp15 pd15 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs13 vdd vddh vrail vss pixel
xp16 pd16 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs14 vdd vddh vrail vss pixel
xp17 pd17 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs15 vdd vddh vrail vss pixel

* replica, idle with its force switch open
xreplica pd_rep col_rep grst_rep_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_rep frc vref vdd vddh vrail vss replica

* neighbour column of the tile, loaded but not sampled
ibias_next vddh ibias_next 0.25u
xload_next col_next col_next ld vss ibias_next nbias_next vdd vss column_load
ccol_next col_next vss 50f $ as col

* column blocks, rail at code 16
xload col col_rep ld ld_rep ibias nbias vdd vss column_load
xsample col col_rep sel smp flag_en vout flag vdd vss sample_hold
xtrim code4 code3 code2 code1 code0 wake boost cmp_en vrail cmp_en_n vdd vddh vss trim_dac
cvout vout vss 50f $ next stage
cflag flag vss 5f $ a logic input and its wire

* estimated wire loads, as in the column
ccol col vss 50f
ccolrep col_rep vss 10f
crail vrail vss 50f
crailn cmp_en_n vss 50f

* stored mantissas
.ic v(xdut.xp0.cs)={dark} v(xdut.xp1.cs)={bright} v(xdut.xp2.cs)={bright} v(xdut.xp3.cs)={dark}
.ic v(xp4.cs)={bright} v(xp5.cs)={dark} v(xp6.cs)={bright} v(xp7.cs)={dark} v(xp8.cs)={bright} v(xp9.cs)={dark}
.ic v(xp10.cs)={bright} v(xp11.cs)={dark} v(xp12.cs)={bright} v(xp13.cs)={dark} v(xp14.cs)={bright} v(xp15.cs)={dark}
.ic v(xp16.cs)={bright} v(xp17.cs)={dark} v(xreplica.xpixel.cs)={dark}

* idle levels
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
xl_crst_n line_high crst_n line c=80f
xl_sh_n line_high sh_n line c=80f
xl_frc logic_low frc line c=10f
xl_ld_rep logic_low ld_rep line c=10f
xl_sel logic_low sel line c=10f
xl_rs_rep logic_low rs_rep line c=10f
xl_rs2 logic_low rs2 line c=10f
xl_rs3 logic_low rs3 line c=10f
xl_rs4 logic_low rs4 line c=10f
xl_rs5 logic_low rs5 line c=10f
xl_rs6 logic_low rs6 line c=10f
xl_rs7 logic_low rs7 line c=10f
xl_rs8 logic_low rs8 line c=10f
xl_rs9 logic_low rs9 line c=10f
xl_rs10 logic_low rs10 line c=10f
xl_rs11 logic_low rs11 line c=10f
xl_rs12 logic_low rs12 line c=10f
xl_rs13 logic_low rs13 line c=10f
xl_rs14 logic_low rs14 line c=10f
xl_rs15 logic_low rs15 line c=10f

* grst_n stays low so that every pd sits at vdd instead of floating
xl_grst_n logic_low grst_n line c=80f
xl_grst_rep_n logic_low grst_rep_n line c=10f

* arm_n starts low so that every latch has one operating point, the reset state, instead of its metastable one
varm_n arm_n_drive 0 pwl(0 0 0.5u 0 {0.5u+edge} {vdd})
xl_arm_n arm_n_drive arm_n line c=80f

* flag writes between reads
* srst_n before reads 3 and 5 stores a kept flag everywhere, wr with clr before read 4 a reset flag
vsrst_n srst_n_drive 0 pwl(0 {vddh} 125.5u {vddh} {125.5u+edge} 0 126.5u 0 {126.5u+edge} {vddh}
+ 209.5u {vddh} {209.5u+edge} 0 210.5u 0 {210.5u+edge} {vddh})
xl_srst_n srst_n_drive srst_n line c=80f
vwr wr_drive 0 pwl(0 0 167.5u 0 {167.5u+edge} {vddh} 168.5u {vddh} {168.5u+edge} 0)
xl_wr wr_drive wr line c=80f
vclr clr_drive 0 pwl(0 0 167.5u 0 {167.5u+edge} {vdd} 168.5u {vdd} {168.5u+edge} 0)
xl_clr clr_drive clr line c=80f

* reads of 40 us from 1, 43, 85, 127, 169 and 211 us
* rows 0, 1, 0 hold dark, bright, dark, then rows 1, 0, 1 hold kept, reset, kept flags
vrs0 rs0_drive 0 pwl(0 0 1u 0 {1u+edge} {vddh} 41u {vddh} {41u+edge} 0 85u 0 {85u+edge} {vddh} 125u {vddh} {125u+edge} 0
+ 169u 0 {169u+edge} {vddh} 209u {vddh} {209u+edge} 0)
xl_rs0 rs0_drive rs0 line c=10f
vrs1 rs1_drive 0 pwl(0 0 43u 0 {43u+edge} {vddh} 83u {vddh} {83u+edge} 0 127u 0 {127u+edge} {vddh} 167u {vddh} {167u+edge} 0
+ 211u 0 {211u+edge} {vddh} 251u {vddh} {251u+edge} 0)
xl_rs1 rs1_drive rs1 line c=10f
vld ld_drive 0 pwl(0 0 1u 0 {1u+edge} {vdd} 41u {vdd} {41u+edge} 0 43u 0 {43u+edge} {vdd} 83u {vdd} {83u+edge} 0
+ 85u 0 {85u+edge} {vdd} 125u {vdd} {125u+edge} 0 127u 0 {127u+edge} {vdd} 167u {vdd} {167u+edge} 0
+ 169u 0 {169u+edge} {vdd} 209u {vdd} {209u+edge} 0 211u 0 {211u+edge} {vdd} 251u {vdd} {251u+edge} 0)
xl_ld ld_drive ld line c=10f
vsmp smp_drive 0 pwl(0 0 1u 0 {1u+edge} {vdd} 41u {vdd} {41u+edge} 0 43u 0 {43u+edge} {vdd} 83u {vdd} {83u+edge} 0
+ 85u 0 {85u+edge} {vdd} 125u {vdd} {125u+edge} 0 127u 0 {127u+edge} {vdd} 167u {vdd} {167u+edge} 0
+ 169u 0 {169u+edge} {vdd} 209u {vdd} {209u+edge} 0 211u 0 {211u+edge} {vdd} 251u {vdd} {251u+edge} 0)
xl_smp smp_drive smp line c=10f
vflag_en flag_en_drive 0 pwl(0 0 126.9u 0 {126.9u+edge} {vdd})
xl_flag_en flag_en_drive flag_en line c=10f

.option method=gear reltol=1e-4

.control
save vout flag vdd
tran 5n 252u 0 100n
meas tran vdd_level find v(vdd) at=0.5u
let half = vdd_level/2

* vout 4 us after row select and at the end of the same read
meas tran early0 find v(vout) at=5u
meas tran late0 find v(vout) at=40.9u
meas tran early1 find v(vout) at=47u
meas tran late1 find v(vout) at=82.9u
meas tran early2 find v(vout) at=89u
meas tran late2 find v(vout) at=124.9u
meas tran early3 find v(vout) at=131u
meas tran late3 find v(vout) at=166.9u
meas tran early4 find v(vout) at=173u
meas tran late4 find v(vout) at=208.9u
meas tran early5 find v(vout) at=215u
meas tran late5 find v(vout) at=250.9u
let errors = vector(6)
let errors[0] = abs(early0 - late0)
let errors[1] = abs(early1 - late1)
let errors[2] = abs(early2 - late2)
let errors[3] = abs(early3 - late3)
let errors[4] = abs(early4 - late4)
let errors[5] = abs(early5 - late5)

* flags at the end of a 1 us cycle
meas tran flag3 find v(flag) at=127.9u
meas tran flag4 find v(flag) at=169.9u
meas tran flag5 find v(flag) at=211.9u
let right = (flag3 gt half) and (flag4 lt half) and (flag5 gt half)

let error_mv = 1e3*vecmax(errors)
echo "error_mv = $&error_mv"
echo "dark_v = $&late2"
echo "bright_v = $&late1"
echo "kept_v = $&late5"
echo "reset_v = $&late4"
echo "flag_ok = $&right"
.endc

.end
