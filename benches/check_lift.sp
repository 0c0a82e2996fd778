molsnap check lift: the search, then check 1 with sixteen pixels 5 to 60 mV above the target trip

.option method=gear reltol=1e-4 gmin=1e-15
.include spice/replica.spice
.include spice/column.spice
.include benches/column_drive.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_control"]

* bench fixtures hold pd at its level until one cycle before the check's boost
vfix fix 0 pwl(0 0 50u 0 50.003u {vddh} 166.5u {vddh} 166.503u 0)
vlevel0 level0_src 0 {vdd/2 + 0.005}
rlevel0 level0_src level0 1k
xforce0 pd0 fix level0 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel1 level1_src 0 {vdd/2 + 0.007}
rlevel1 level1_src level1 1k
xforce1 pd1 fix level1 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel2 level2_src 0 {vdd/2 + 0.009}
rlevel2 level2_src level2 1k
xforce2 pd2 fix level2 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel3 level3_src 0 {vdd/2 + 0.011}
rlevel3 level3_src level3 1k
xforce3 pd3 fix level3 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel4 level4_src 0 {vdd/2 + 0.013}
rlevel4 level4_src level4 1k
xforce4 pd4 fix level4 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel5 level5_src 0 {vdd/2 + 0.015}
rlevel5 level5_src level5 1k
xforce5 pd5 fix level5 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel6 level6_src 0 {vdd/2 + 0.018}
rlevel6 level6_src level6 1k
xforce6 pd6 fix level6 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel7 level7_src 0 {vdd/2 + 0.021}
rlevel7 level7_src level7 1k
xforce7 pd7 fix level7 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel8 level8_src 0 {vdd/2 + 0.025}
rlevel8 level8_src level8 1k
xforce8 pd8 fix level8 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel9 level9_src 0 {vdd/2 + 0.030}
rlevel9 level9_src level9 1k
xforce9 pd9 fix level9 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel10 level10_src 0 {vdd/2 + 0.035}
rlevel10 level10_src level10 1k
xforce10 pd10 fix level10 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel11 level11_src 0 {vdd/2 + 0.040}
rlevel11 level11_src level11 1k
xforce11 pd11 fix level11 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel12 level12_src 0 {vdd/2 + 0.045}
rlevel12 level12_src level12 1k
xforce12 pd12 fix level12 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel13 level13_src 0 {vdd/2 + 0.050}
rlevel13 level13_src level13 1k
xforce13 pd13 fix level13 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel14 level14_src 0 {vdd/2 + 0.055}
rlevel14 level14_src level14 1k
xforce14 pd14 fix level14 0 sg13_hv_nmos w=0.3u l=0.45u
vlevel15 level15_src 0 {vdd/2 + 0.060}
rlevel15 level15_src level15 1k
xforce15 pd15 fix level15 0 sg13_hv_nmos w=0.3u l=0.45u

.control
* XSPICE forces trtol to 1 and ignores the option, so the truncation tolerance is set here
set xtrtol=7
tran 10n 176u 0 50n
meas tran supply find v(vdd) at=170u
meas tran supply_high find v(vddh) at=170u
let half = supply / 2
let half_high = supply_high / 2
let largest = 0
let kept = 0
meas tran before0 find v(pd0) when v(s_boost)=$&half rise=2
meas tran after0 find v(pd0) when v(s_crst_n)=$&half_high rise=1
meas tran q0 find v(xdut.xpix0.q) when v(s_crst_n)=$&half_high rise=1
if q0 < supply / 2
  let kept = kept + 1
  let change = abs(after0 - before0) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before1 find v(pd1) when v(s_boost)=$&half rise=2
meas tran after1 find v(pd1) when v(s_crst_n)=$&half_high rise=1
meas tran q1 find v(xdut.xpix1.q) when v(s_crst_n)=$&half_high rise=1
if q1 < supply / 2
  let kept = kept + 1
  let change = abs(after1 - before1) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before2 find v(pd2) when v(s_boost)=$&half rise=2
meas tran after2 find v(pd2) when v(s_crst_n)=$&half_high rise=1
meas tran q2 find v(xdut.xpix2.q) when v(s_crst_n)=$&half_high rise=1
if q2 < supply / 2
  let kept = kept + 1
  let change = abs(after2 - before2) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before3 find v(pd3) when v(s_boost)=$&half rise=2
meas tran after3 find v(pd3) when v(s_crst_n)=$&half_high rise=1
meas tran q3 find v(xdut.xpix3.q) when v(s_crst_n)=$&half_high rise=1
if q3 < supply / 2
  let kept = kept + 1
  let change = abs(after3 - before3) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before4 find v(pd4) when v(s_boost)=$&half rise=2
meas tran after4 find v(pd4) when v(s_crst_n)=$&half_high rise=1
meas tran q4 find v(xdut.xpix4.q) when v(s_crst_n)=$&half_high rise=1
if q4 < supply / 2
  let kept = kept + 1
  let change = abs(after4 - before4) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before5 find v(pd5) when v(s_boost)=$&half rise=2
meas tran after5 find v(pd5) when v(s_crst_n)=$&half_high rise=1
meas tran q5 find v(xdut.xpix5.q) when v(s_crst_n)=$&half_high rise=1
if q5 < supply / 2
  let kept = kept + 1
  let change = abs(after5 - before5) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before6 find v(pd6) when v(s_boost)=$&half rise=2
meas tran after6 find v(pd6) when v(s_crst_n)=$&half_high rise=1
meas tran q6 find v(xdut.xpix6.q) when v(s_crst_n)=$&half_high rise=1
if q6 < supply / 2
  let kept = kept + 1
  let change = abs(after6 - before6) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before7 find v(pd7) when v(s_boost)=$&half rise=2
meas tran after7 find v(pd7) when v(s_crst_n)=$&half_high rise=1
meas tran q7 find v(xdut.xpix7.q) when v(s_crst_n)=$&half_high rise=1
if q7 < supply / 2
  let kept = kept + 1
  let change = abs(after7 - before7) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before8 find v(pd8) when v(s_boost)=$&half rise=2
meas tran after8 find v(pd8) when v(s_crst_n)=$&half_high rise=1
meas tran q8 find v(xdut.xpix8.q) when v(s_crst_n)=$&half_high rise=1
if q8 < supply / 2
  let kept = kept + 1
  let change = abs(after8 - before8) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before9 find v(pd9) when v(s_boost)=$&half rise=2
meas tran after9 find v(pd9) when v(s_crst_n)=$&half_high rise=1
meas tran q9 find v(xdut.xpix9.q) when v(s_crst_n)=$&half_high rise=1
if q9 < supply / 2
  let kept = kept + 1
  let change = abs(after9 - before9) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before10 find v(pd10) when v(s_boost)=$&half rise=2
meas tran after10 find v(pd10) when v(s_crst_n)=$&half_high rise=1
meas tran q10 find v(xdut.xpix10.q) when v(s_crst_n)=$&half_high rise=1
if q10 < supply / 2
  let kept = kept + 1
  let change = abs(after10 - before10) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before11 find v(pd11) when v(s_boost)=$&half rise=2
meas tran after11 find v(pd11) when v(s_crst_n)=$&half_high rise=1
meas tran q11 find v(xdut.xpix11.q) when v(s_crst_n)=$&half_high rise=1
if q11 < supply / 2
  let kept = kept + 1
  let change = abs(after11 - before11) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before12 find v(pd12) when v(s_boost)=$&half rise=2
meas tran after12 find v(pd12) when v(s_crst_n)=$&half_high rise=1
meas tran q12 find v(xdut.xpix12.q) when v(s_crst_n)=$&half_high rise=1
if q12 < supply / 2
  let kept = kept + 1
  let change = abs(after12 - before12) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before13 find v(pd13) when v(s_boost)=$&half rise=2
meas tran after13 find v(pd13) when v(s_crst_n)=$&half_high rise=1
meas tran q13 find v(xdut.xpix13.q) when v(s_crst_n)=$&half_high rise=1
if q13 < supply / 2
  let kept = kept + 1
  let change = abs(after13 - before13) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before14 find v(pd14) when v(s_boost)=$&half rise=2
meas tran after14 find v(pd14) when v(s_crst_n)=$&half_high rise=1
meas tran q14 find v(xdut.xpix14.q) when v(s_crst_n)=$&half_high rise=1
if q14 < supply / 2
  let kept = kept + 1
  let change = abs(after14 - before14) * 1000
  if change > largest
    let largest = change
  end
end
meas tran before15 find v(pd15) when v(s_boost)=$&half rise=2
meas tran after15 find v(pd15) when v(s_crst_n)=$&half_high rise=1
meas tran q15 find v(xdut.xpix15.q) when v(s_crst_n)=$&half_high rise=1
if q15 < supply / 2
  let kept = kept + 1
  let change = abs(after15 - before15) * 1000
  if change > largest
    let largest = change
  end
end
echo "kept = $&kept"
echo "lift_mv = $&largest"
.endc
.end
