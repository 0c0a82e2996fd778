molsnap check edge: the search, then check 1 with eight pixels 15 mV below the target trip and eight 15 mV above

.option method=gear reltol=1e-4 gmin=1e-15
.include spice/replica.spice
.include spice/column.spice
.include benches/column_drive.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_control"]

* bench fixtures hold pd at its level until one cycle before the check's boost
* each is an hv transmission gate released by 0.3 us ramps, so that the channel charge leaves through the
* level's source and the two overlaps cancel; a lone nmos released in 3 ns left pd 7.7 mV below its level
vbelow below_src 0 {vdd/2 - 0.015}
vabove above_src 0 {vdd/2 + 0.015}
rbelow below_src level_below 1k
rabove above_src level_above 1k
vfix fix 0 pwl(0 0 50u 0 50.3u {vddh} 166.2u {vddh} 166.5u 0)
vfixn fix_n 0 pwl(0 {vddh} 50u {vddh} 50.3u 0 166.2u 0 166.5u {vddh})
xforce0 pd0 fix level_below 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep0 pd0 fix_n level_below vddh sg13_hv_pmos w=0.3u l=0.45u
xforce1 pd1 fix level_above 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep1 pd1 fix_n level_above vddh sg13_hv_pmos w=0.3u l=0.45u
xforce2 pd2 fix level_below 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep2 pd2 fix_n level_below vddh sg13_hv_pmos w=0.3u l=0.45u
xforce3 pd3 fix level_above 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep3 pd3 fix_n level_above vddh sg13_hv_pmos w=0.3u l=0.45u
xforce4 pd4 fix level_below 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep4 pd4 fix_n level_below vddh sg13_hv_pmos w=0.3u l=0.45u
xforce5 pd5 fix level_above 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep5 pd5 fix_n level_above vddh sg13_hv_pmos w=0.3u l=0.45u
xforce6 pd6 fix level_below 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep6 pd6 fix_n level_below vddh sg13_hv_pmos w=0.3u l=0.45u
xforce7 pd7 fix level_above 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep7 pd7 fix_n level_above vddh sg13_hv_pmos w=0.3u l=0.45u
xforce8 pd8 fix level_below 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep8 pd8 fix_n level_below vddh sg13_hv_pmos w=0.3u l=0.45u
xforce9 pd9 fix level_above 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep9 pd9 fix_n level_above vddh sg13_hv_pmos w=0.3u l=0.45u
xforce10 pd10 fix level_below 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep10 pd10 fix_n level_below vddh sg13_hv_pmos w=0.3u l=0.45u
xforce11 pd11 fix level_above 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep11 pd11 fix_n level_above vddh sg13_hv_pmos w=0.3u l=0.45u
xforce12 pd12 fix level_below 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep12 pd12 fix_n level_below vddh sg13_hv_pmos w=0.3u l=0.45u
xforce13 pd13 fix level_above 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep13 pd13 fix_n level_above vddh sg13_hv_pmos w=0.3u l=0.45u
xforce14 pd14 fix level_below 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep14 pd14 fix_n level_below vddh sg13_hv_pmos w=0.3u l=0.45u
xforce15 pd15 fix level_above 0 sg13_hv_nmos w=0.3u l=0.45u
xforcep15 pd15 fix_n level_above vddh sg13_hv_pmos w=0.3u l=0.45u

.control
* XSPICE forces trtol to 1 and ignores the option, so the truncation tolerance is set here
set xtrtol=7
tran 10n 174u 0 50n
meas tran supply find v(vdd) at=170u
meas tran rail_before find v(vrail) at=169.4u
meas tran rail_eval find v(vrail) at=171.4u
meas tran q0 find v(xdut.xpix0.q) at=173u
meas tran q1 find v(xdut.xpix1.q) at=173u
meas tran q2 find v(xdut.xpix2.q) at=173u
meas tran q3 find v(xdut.xpix3.q) at=173u
meas tran q4 find v(xdut.xpix4.q) at=173u
meas tran q5 find v(xdut.xpix5.q) at=173u
meas tran q6 find v(xdut.xpix6.q) at=173u
meas tran q7 find v(xdut.xpix7.q) at=173u
meas tran q8 find v(xdut.xpix8.q) at=173u
meas tran q9 find v(xdut.xpix9.q) at=173u
meas tran q10 find v(xdut.xpix10.q) at=173u
meas tran q11 find v(xdut.xpix11.q) at=173u
meas tran q12 find v(xdut.xpix12.q) at=173u
meas tran q13 find v(xdut.xpix13.q) at=173u
meas tran q14 find v(xdut.xpix14.q) at=173u
meas tran q15 find v(xdut.xpix15.q) at=173u
let half = supply / 2
let wrong = 0
if q0 < half
  let wrong = wrong + 1
end
if q1 > half
  let wrong = wrong + 1
end
if q2 < half
  let wrong = wrong + 1
end
if q3 > half
  let wrong = wrong + 1
end
if q4 < half
  let wrong = wrong + 1
end
if q5 > half
  let wrong = wrong + 1
end
if q6 < half
  let wrong = wrong + 1
end
if q7 > half
  let wrong = wrong + 1
end
if q8 < half
  let wrong = wrong + 1
end
if q9 > half
  let wrong = wrong + 1
end
if q10 < half
  let wrong = wrong + 1
end
if q11 > half
  let wrong = wrong + 1
end
if q12 < half
  let wrong = wrong + 1
end
if q13 > half
  let wrong = wrong + 1
end
if q14 < half
  let wrong = wrong + 1
end
if q15 > half
  let wrong = wrong + 1
end
let droop = abs(rail_before - rail_eval) * 1000
echo "wrong = $&wrong"
echo "rail_droop_mv = $&droop"
.endc
.end
