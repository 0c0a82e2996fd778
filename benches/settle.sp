column settling with the pixel tile, 14 more pixels, column_load and sample_hold

.param edge=3n
.param dark={0.74*vddh+0.26*vdd} bright={0.74*vddh}

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
vvrail vrail 0 {vdd}
ibias vddh ibias 0.25u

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
ccol col vss 0.3p

* replica line, idle
xreplica pd_rep col_rep grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_rep vdd vddh vrail vss pixel
ccol_rep col_rep vss 0.1p

* neighbour column of the tile, loaded but not sampled
ccol_next col_next vss 0.3p
ibias_next vddh ibias_next 0.25u
xload_next col_next col_next ld vss ibias_next nbias_next vdd vss column_load

* column blocks
xload col col_rep ld ld_rep ibias nbias vdd vss column_load
xsample col col_rep sel smp flag_en vout flag vdd vss sample_hold
cvout vout vss 50f
cflag flag vss 5f

* stored mantissas
.ic v(xdut.xp0.cs)={dark} v(xdut.xp1.cs)={bright} v(xdut.xp2.cs)={bright} v(xdut.xp3.cs)={dark}
.ic v(xp4.cs)={bright} v(xp5.cs)={dark} v(xp6.cs)={bright} v(xp7.cs)={dark} v(xp8.cs)={bright} v(xp9.cs)={dark}
.ic v(xp10.cs)={bright} v(xp11.cs)={dark} v(xp12.cs)={bright} v(xp13.cs)={dark} v(xp14.cs)={bright} v(xp15.cs)={dark}
.ic v(xp16.cs)={bright} v(xp17.cs)={dark} v(xreplica.cs)={dark}

* idle pixel controls
* grst_n stays low so that every pd sits at vdd instead of floating
vgrst_n grst_n_drive 0 0
rgrst_n grst_n_drive grst_n 2k
cgrst_n grst_n vss 100f
vcrst_n crst_n_drive 0 {vddh}
rcrst_n crst_n_drive crst_n 2k
ccrst_n crst_n vss 100f
* arm_n starts low so that every latch has one operating point, the reset state, instead of its metastable one
varm_n arm_n_drive 0 pwl(0 0 0.5u 0 {0.5u+edge} {vdd})
rarm_n arm_n_drive arm_n 2k
carm_n arm_n vss 100f
vcmp_en cmp_en_drive 0 0
rcmp_en cmp_en_drive cmp_en 2k
ccmp_en cmp_en vss 100f
vcmp_en_n cmp_en_n_drive 0 {vdd}
rcmp_en_n cmp_en_n_drive cmp_en_n 2k
ccmp_en_n cmp_en_n vss 100f
veval eval_drive 0 0
reval eval_drive eval 2k
ceval eval vss 100f
vsh_n sh_n_drive 0 {vddh}
rsh_n sh_n_drive sh_n 2k
csh_n sh_n vss 100f
vidle_rows idle_rows 0 0
rrs2 idle_rows rs2 2k
rrs3 idle_rows rs3 2k
rrs4 idle_rows rs4 2k
rrs5 idle_rows rs5 2k
rrs6 idle_rows rs6 2k
rrs7 idle_rows rs7 2k
rrs8 idle_rows rs8 2k
rrs9 idle_rows rs9 2k
rrs10 idle_rows rs10 2k
rrs11 idle_rows rs11 2k
rrs12 idle_rows rs12 2k
rrs13 idle_rows rs13 2k
rrs14 idle_rows rs14 2k
rrs15 idle_rows rs15 2k
rrs_rep idle_rows rs_rep 2k
vld_rep ld_rep_drive 0 0
rld_rep ld_rep_drive ld_rep 2k
cld_rep ld_rep vss 20f
vsel sel_drive 0 0
rsel sel_drive sel 2k
csel sel vss 20f

* flag writes between reads
* srst_n before reads 3 and 5 stores a kept flag everywhere, wr with clr before read 4 a reset flag
vsrst_n srst_n_drive 0 pwl(0 {vddh} 125.5u {vddh} {125.5u+edge} 0 126.5u 0 {126.5u+edge} {vddh}
+ 209.5u {vddh} {209.5u+edge} 0 210.5u 0 {210.5u+edge} {vddh})
rsrst_n srst_n_drive srst_n 2k
csrst_n srst_n vss 100f
vwr wr_drive 0 pwl(0 0 167.5u 0 {167.5u+edge} {vddh} 168.5u {vddh} {168.5u+edge} 0)
rwr wr_drive wr 2k
cwr wr vss 100f
vclr clr_drive 0 pwl(0 0 167.5u 0 {167.5u+edge} {vdd} 168.5u {vdd} {168.5u+edge} 0)
rclr clr_drive clr 2k
cclr clr vss 100f

* reads of 40 us from 1, 43, 85, 127, 169 and 211 us
* rows 0, 1, 0 hold dark, bright, dark, then rows 1, 0, 1 hold kept, reset, kept flags
vrs0 rs0_drive 0 pwl(0 0 1u 0 {1u+edge} {vddh} 41u {vddh} {41u+edge} 0 85u 0 {85u+edge} {vddh} 125u {vddh} {125u+edge} 0
+ 169u 0 {169u+edge} {vddh} 209u {vddh} {209u+edge} 0)
rrs0 rs0_drive rs0 2k
crs0 rs0 vss 50f
vrs1 rs1_drive 0 pwl(0 0 43u 0 {43u+edge} {vddh} 83u {vddh} {83u+edge} 0 127u 0 {127u+edge} {vddh} 167u {vddh} {167u+edge} 0
+ 211u 0 {211u+edge} {vddh} 251u {vddh} {251u+edge} 0)
rrs1 rs1_drive rs1 2k
crs1 rs1 vss 50f
vld ld_drive 0 pwl(0 0 1u 0 {1u+edge} {vdd} 41u {vdd} {41u+edge} 0 43u 0 {43u+edge} {vdd} 83u {vdd} {83u+edge} 0
+ 85u 0 {85u+edge} {vdd} 125u {vdd} {125u+edge} 0 127u 0 {127u+edge} {vdd} 167u {vdd} {167u+edge} 0
+ 169u 0 {169u+edge} {vdd} 209u {vdd} {209u+edge} 0 211u 0 {211u+edge} {vdd} 251u {vdd} {251u+edge} 0)
rld ld_drive ld 2k
cld ld vss 20f
vsmp smp_drive 0 pwl(0 0 1u 0 {1u+edge} {vdd} 41u {vdd} {41u+edge} 0 43u 0 {43u+edge} {vdd} 83u {vdd} {83u+edge} 0
+ 85u 0 {85u+edge} {vdd} 125u {vdd} {125u+edge} 0 127u 0 {127u+edge} {vdd} 167u {vdd} {167u+edge} 0
+ 169u 0 {169u+edge} {vdd} 209u {vdd} {209u+edge} 0 211u 0 {211u+edge} {vdd} 251u {vdd} {251u+edge} 0)
rsmp smp_drive smp 2k
csmp smp vss 20f
vflag_en flag_en_drive 0 pwl(0 0 126.9u 0 {126.9u+edge} {vdd})
rflag_en flag_en_drive flag_en 2k
cflag_en flag_en vss 20f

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
