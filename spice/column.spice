* molsnap column slice: sixteen pixels, the replica and the column blocks

.subckt column pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 vout flag vrail col col_rep pd_rep
+ wake boost grst_n grst_rep_n arm_n crst_n cmp_en eval srst_n sh_n wr clr frc rs_rep rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15
+ ld ld_rep sel smp flag_en code4 code3 code2 code1 code0 ibias vref vdd vddh vss

* pixel array
xpix0 pd0 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs0 vdd vddh vrail vss pixel
xpix1 pd1 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs1 vdd vddh vrail vss pixel
xpix2 pd2 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs2 vdd vddh vrail vss pixel
xpix3 pd3 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs3 vdd vddh vrail vss pixel
xpix4 pd4 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs4 vdd vddh vrail vss pixel
xpix5 pd5 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs5 vdd vddh vrail vss pixel
xpix6 pd6 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs6 vdd vddh vrail vss pixel
xpix7 pd7 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs7 vdd vddh vrail vss pixel
xpix8 pd8 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs8 vdd vddh vrail vss pixel
xpix9 pd9 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs9 vdd vddh vrail vss pixel
xpix10 pd10 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs10 vdd vddh vrail vss pixel
xpix11 pd11 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs11 vdd vddh vrail vss pixel
xpix12 pd12 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs12 vdd vddh vrail vss pixel
xpix13 pd13 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs13 vdd vddh vrail vss pixel
xpix14 pd14 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs14 vdd vddh vrail vss pixel
xpix15 pd15 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs15 vdd vddh vrail vss pixel

* replica
xreplica pd_rep col_rep grst_rep_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_rep frc vref vdd vddh vrail vss replica

* column blocks
xload col col_rep ld ld_rep ibias nbias vdd vss column_load
xsample col col_rep sel smp flag_en vout flag vdd vss sample_hold
xtrim code4 code3 code2 code1 code0 wake boost cmp_en vrail cmp_en_n vdd vddh vss trim_dac

* estimated wire loads, 256 um of metal 2 at 0.2 fF/um
ccol col vss 50f
ccolrep col_rep vss 10f
crail vrail vss 50f
crailn cmp_en_n vss 50f
.ends column
