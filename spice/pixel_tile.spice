* molsnap two by two pixel tile, rows 0 and 1 of columns 0 and 1

.subckt pixel_tile pd0 pd1 pd2 pd3 col0 col1 grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs0 rs1 vdd vddh vrail vss
xp0 pd0 col0 grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs0 vdd vddh vrail vss pixel
xp1 pd1 col1 grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs0 vdd vddh vrail vss pixel
xp2 pd2 col0 grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs1 vdd vddh vrail vss pixel
xp3 pd3 col1 grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs1 vdd vddh vrail vss pixel
.ends pixel_tile
