molsnap frame: trim, a dark frame and a lit frame of the whole column with the logic in d_cosim

.option method=gear reltol=1e-4 gmin=1e-15
.include spice/replica.spice
.include spice/column.spice

.param tint=256
.param imax=1n
.param t_lit=303u

.include benches/column_drive.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_control"]

* photocurrents imax*64^(-k/15), dark until the lit frame's global reset
.param ramp=10n
ipd0 pd0 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-0/15)})
ipd1 pd1 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-1/15)})
ipd2 pd2 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-2/15)})
ipd3 pd3 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-3/15)})
ipd4 pd4 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-4/15)})
ipd5 pd5 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-5/15)})
ipd6 pd6 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-6/15)})
ipd7 pd7 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-7/15)})
ipd8 pd8 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-8/15)})
ipd9 pd9 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-9/15)})
ipd10 pd10 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-10/15)})
ipd11 pd11 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-11/15)})
ipd12 pd12 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-12/15)})
ipd13 pd13 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-13/15)})
ipd14 pd14 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-14/15)})
ipd15 pd15 0 pwl(0 0 {t_lit} 0 {t_lit+ramp} {imax*pwr(64,-15/15)})

.control
save v(vout) v(mvalid) v(row3) v(row2) v(row1) v(row0) v(exp1) v(exp0) v(trim_done) v(grst_n) v(crst_n) v(sh_n)
+ v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
+ v(vrail) v(flag) v(pd_rep) v(xdut.xpix0.pdx) v(xdut.xpix15.pdx) v(xdut.xreplica.xpixel.pdx) v(xdut.xpix0.cmp_rail)
+ v(xdut.xpix0.cs) v(xdut.xpix1.cs) v(xdut.xpix2.cs) v(xdut.xpix3.cs) v(xdut.xpix4.cs) v(xdut.xpix5.cs) v(xdut.xpix6.cs) v(xdut.xpix7.cs) v(xdut.xpix8.cs) v(xdut.xpix9.cs) v(xdut.xpix10.cs) v(xdut.xpix11.cs) v(xdut.xpix12.cs) v(xdut.xpix13.cs) v(xdut.xpix14.cs) v(xdut.xpix15.cs)
set wr_singlescale
set wr_vecnames
tran 10n 648.5u 0 50n
wrdata frame.txt v(vout) v(mvalid) v(row3) v(row2) v(row1) v(row0) v(exp1) v(exp0) v(trim_done) v(grst_n) v(crst_n) v(sh_n)
+ v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
+ v(vrail) v(flag) v(pd_rep) v(xdut.xpix0.pdx) v(xdut.xpix15.pdx) v(xdut.xreplica.xpixel.pdx) v(xdut.xpix0.cmp_rail)
+ v(xdut.xpix0.cs) v(xdut.xpix1.cs) v(xdut.xpix2.cs) v(xdut.xpix3.cs) v(xdut.xpix4.cs) v(xdut.xpix5.cs) v(xdut.xpix6.cs) v(xdut.xpix7.cs) v(xdut.xpix8.cs) v(xdut.xpix9.cs) v(xdut.xpix10.cs) v(xdut.xpix11.cs) v(xdut.xpix12.cs) v(xdut.xpix13.cs) v(xdut.xpix14.cs) v(xdut.xpix15.cs)
.endc
.end
