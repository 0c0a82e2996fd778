* gmin is lowered to 1e-18 S so that the solver's own conductance adds no leakage to cs
.option method=gear reltol=1e-4 gmin=1e-18
.param light={1.1n*vdd}

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
iibias vddh ibias 0.25u

* light on the bright pixels
* the current scales with vdd so that the extracted pixel's pd ends the 32 us exposure near 0.1 vdd at every corner, as the brightest unsaturated pixel does
ipd1 pd1 0 {light}
ipd2 pd2 0 {light}

.subckt line in out c=60f
rdrive in out 2k $ row or column driver outside the slice
cline out 0 {c} $ estimated wire and gate load of the line
.ends line

* clear of the last frame, frame start, 32 us exposure, transfer, next frame start
* the bench opens with the wr and clr pulse that ends every frame, so each Cs starts driven to ground
* and the operating point solves without a floating storage node
vwr s_wr 0 pwl(0 {vddh} 1u {vddh} 1.003u 0)
vclr s_clr 0 pwl(0 {vdd} 1u {vdd} 1.003u 0)
vgrst s_grst_n 0 pwl(0 0 2u 0 2.003u {vddh} 35u {vddh} 35.003u 0 37u 0 37.003u {vddh})
varm s_arm_n 0 pwl(0 0 2u 0 2.003u {vdd} 35u {vdd} 35.003u 0 37u 0 37.003u {vdd})
vsrst s_srst_n 0 pwl(0 {vddh} 32u {vddh} 32.003u 0 33u 0 33.003u {vddh})
vsh s_sh_n 0 pwl(0 {vddh} 34u {vddh} 34.003u 0 34.5u 0 34.503u {vddh})

* idle levels
vlow s_low 0 0
vhigh s_high 0 {vddh}
vcode4 s_code4 0 {vdd}

xl_grst s_grst_n grst_n line c=80f
xl_arm s_arm_n arm_n line c=80f
xl_srst s_srst_n srst_n line c=80f
xl_sh s_sh_n sh_n line c=80f
xl_crst s_high crst_n line c=80f
xl_cmp s_low cmp_en line c=80f
xl_eval s_low eval line c=80f
xl_wr s_wr wr line c=80f
xl_clr s_clr clr line c=80f
xl_rs0 s_low rs0 line c=10f
xl_rs1 s_low rs1 line c=10f
xl_code4 s_code4 code4 line c=10f

* column blocks at middle code, loads off
* col0 and col1 each take one leg of the load, as the tile spans two columns
xload col0 col1 s_low s_low ibias nbias vdd vss column_load
xtrim code4 s_low s_low s_low s_low s_low s_low cmp_en vrail cmp_en_n vdd vddh vss trim_dac
ccol0 col0 vss 0.3p $ sixteen pixels and the column wire
ccol1 col1 vss 0.3p $ sixteen pixels and the column wire

xtile pd0 pd1 pd2 pd3 col0 col1 grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs0 rs1 vdd vddh vrail vss pixel_tile

.control
save v(xtile.xp0.cs) v(xtile.xp1.cs) v(xtile.xp2.cs) v(xtile.xp3.cs) pd0 pd1 vdd
tran 10n 1040u 0 1u

* levels at the transfer
meas tran vdd_level find v(vdd) at=1u
meas tran bright_pd find v(pd1) at=33.9u
meas tran dark_pd find v(pd0) at=33.9u
let bright_fraction = bright_pd/vdd_level
if (bright_fraction lt 0.05) or (bright_fraction gt 0.15)
  echo "error: the bright pixels did not reach 0.1 vdd at the transfer"
  quit 1
end

* hold from the release of the new frame start
meas tran start0 find v(xtile.xp0.cs) at=37.1u
meas tran start1 find v(xtile.xp1.cs) at=37.1u
meas tran start2 find v(xtile.xp2.cs) at=37.1u
meas tran start3 find v(xtile.xp3.cs) at=37.1u
meas tran high0 max v(xtile.xp0.cs) from=37.1u to=1037.1u
meas tran high1 max v(xtile.xp1.cs) from=37.1u to=1037.1u
meas tran high2 max v(xtile.xp2.cs) from=37.1u to=1037.1u
meas tran high3 max v(xtile.xp3.cs) from=37.1u to=1037.1u
meas tran low0 min v(xtile.xp0.cs) from=37.1u to=1037.1u
meas tran low1 min v(xtile.xp1.cs) from=37.1u to=1037.1u
meas tran low2 min v(xtile.xp2.cs) from=37.1u to=1037.1u
meas tran low3 min v(xtile.xp3.cs) from=37.1u to=1037.1u
meas tran end0 find v(xtile.xp0.cs) at=1037.1u
meas tran end1 find v(xtile.xp1.cs) at=1037.1u
meas tran end2 find v(xtile.xp2.cs) at=1037.1u
meas tran end3 find v(xtile.xp3.cs) at=1037.1u

* larger of the rise and the fall of each cs, then the worst pixel
let excursion = vector(8)
let excursion[0] = high0 - start0
let excursion[1] = start0 - low0
let excursion[2] = high1 - start1
let excursion[3] = start1 - low1
let excursion[4] = high2 - start2
let excursion[5] = start2 - low2
let excursion[6] = high3 - start3
let excursion[7] = start3 - low3
let pixel0_mv = 1e3*vecmax(excursion[0,1])
let pixel1_mv = 1e3*vecmax(excursion[2,3])
let pixel2_mv = 1e3*vecmax(excursion[4,5])
let pixel3_mv = 1e3*vecmax(excursion[6,7])
let droop_mv = 1e3*vecmax(excursion)
let change0_mv = 1e3*(end0 - start0)
let change1_mv = 1e3*(end1 - start1)
let change2_mv = 1e3*(end2 - start2)
let change3_mv = 1e3*(end3 - start3)

echo "droop_mv = $&droop_mv"
echo "pixel0_mv = $&pixel0_mv"
echo "pixel1_mv = $&pixel1_mv"
echo "pixel2_mv = $&pixel2_mv"
echo "pixel3_mv = $&pixel3_mv"
echo "change0_mv = $&change0_mv"
echo "change1_mv = $&change1_mv"
echo "change2_mv = $&change2_mv"
echo "change3_mv = $&change3_mv"
echo "dark_v = $&start0"
echo "bright_v = $&start1"
echo "bright_pd_v = $&bright_pd"
echo "dark_pd_v = $&dark_pd"
.endc
