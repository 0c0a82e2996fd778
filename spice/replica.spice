* molsnap replica pixel

.subckt replica pd col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs frc vref vdd vddh vrail vss
xpixel pd col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs vdd vddh vrail vss pixel
xforce pd frc vref vss sg13_hv_nmos w=0.3u l=0.45u $ hv because the transfer lifts pd to 1.7 V at fast, passes vref near vdd/2 at a vddh gate
.ends replica
