gm/id sweep of the lv and hv core devices
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27

* lv sweep, vgs 0 to 1.2 V at vds 0.6 V
vgl gl 0 0
vdl dl 0 0.6
egl glp 0 gl 0 -1
edl dlp 0 dl 0 -1
xln0 dl gl 0 0 sg13_lv_nmos w=10u l=0.13u
xln1 dl gl 0 0 sg13_lv_nmos w=10u l=0.25u
xln2 dl gl 0 0 sg13_lv_nmos w=10u l=0.5u
xln3 dl gl 0 0 sg13_lv_nmos w=10u l=1u
xln4 dl gl 0 0 sg13_lv_nmos w=10u l=2u
xln5 dl gl 0 0 sg13_lv_nmos w=10u l=4u
xlp0 dlp glp 0 0 sg13_lv_pmos w=10u l=0.13u
xlp1 dlp glp 0 0 sg13_lv_pmos w=10u l=0.25u
xlp2 dlp glp 0 0 sg13_lv_pmos w=10u l=0.5u
xlp3 dlp glp 0 0 sg13_lv_pmos w=10u l=1u
xlp4 dlp glp 0 0 sg13_lv_pmos w=10u l=2u
xlp5 dlp glp 0 0 sg13_lv_pmos w=10u l=4u

* hv sweep, vgs 0 to 1.8 V at vds 0.9 V
vgh gh 0 0
vdh dh 0 0.9
egh ghp 0 gh 0 -1
edh dhp 0 dh 0 -1
xhn0 dh gh 0 0 sg13_hv_nmos w=10u l=0.45u
xhn1 dh gh 0 0 sg13_hv_nmos w=10u l=1u
xhn2 dh gh 0 0 sg13_hv_nmos w=10u l=2u
xhn3 dh gh 0 0 sg13_hv_nmos w=10u l=4u
xhp0 dhp ghp 0 0 sg13_hv_pmos w=10u l=0.45u
xhp1 dhp ghp 0 0 sg13_hv_pmos w=10u l=1u
xhp2 dhp ghp 0 0 sg13_hv_pmos w=10u l=2u
xhp3 dhp ghp 0 0 sg13_hv_pmos w=10u l=4u

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set wr_singlescale
set wr_vecnames
option numdgt=7

save @n.xln0.nsg13_lv_nmos[ids] @n.xln0.nsg13_lv_nmos[gm] @n.xln0.nsg13_lv_nmos[gds] @n.xln0.nsg13_lv_nmos[cgg]
save @n.xln1.nsg13_lv_nmos[ids] @n.xln1.nsg13_lv_nmos[gm] @n.xln1.nsg13_lv_nmos[gds] @n.xln1.nsg13_lv_nmos[cgg]
save @n.xln2.nsg13_lv_nmos[ids] @n.xln2.nsg13_lv_nmos[gm] @n.xln2.nsg13_lv_nmos[gds] @n.xln2.nsg13_lv_nmos[cgg]
save @n.xln3.nsg13_lv_nmos[ids] @n.xln3.nsg13_lv_nmos[gm] @n.xln3.nsg13_lv_nmos[gds] @n.xln3.nsg13_lv_nmos[cgg]
save @n.xln4.nsg13_lv_nmos[ids] @n.xln4.nsg13_lv_nmos[gm] @n.xln4.nsg13_lv_nmos[gds] @n.xln4.nsg13_lv_nmos[cgg]
save @n.xln5.nsg13_lv_nmos[ids] @n.xln5.nsg13_lv_nmos[gm] @n.xln5.nsg13_lv_nmos[gds] @n.xln5.nsg13_lv_nmos[cgg]
save @n.xlp0.nsg13_lv_pmos[ids] @n.xlp0.nsg13_lv_pmos[gm] @n.xlp0.nsg13_lv_pmos[gds] @n.xlp0.nsg13_lv_pmos[cgg]
save @n.xlp1.nsg13_lv_pmos[ids] @n.xlp1.nsg13_lv_pmos[gm] @n.xlp1.nsg13_lv_pmos[gds] @n.xlp1.nsg13_lv_pmos[cgg]
save @n.xlp2.nsg13_lv_pmos[ids] @n.xlp2.nsg13_lv_pmos[gm] @n.xlp2.nsg13_lv_pmos[gds] @n.xlp2.nsg13_lv_pmos[cgg]
save @n.xlp3.nsg13_lv_pmos[ids] @n.xlp3.nsg13_lv_pmos[gm] @n.xlp3.nsg13_lv_pmos[gds] @n.xlp3.nsg13_lv_pmos[cgg]
save @n.xlp4.nsg13_lv_pmos[ids] @n.xlp4.nsg13_lv_pmos[gm] @n.xlp4.nsg13_lv_pmos[gds] @n.xlp4.nsg13_lv_pmos[cgg]
save @n.xlp5.nsg13_lv_pmos[ids] @n.xlp5.nsg13_lv_pmos[gm] @n.xlp5.nsg13_lv_pmos[gds] @n.xlp5.nsg13_lv_pmos[cgg]
dc vgl 0 1.2 0.01
wrdata lv.dat all

save @n.xhn0.nsg13_hv_nmos[ids] @n.xhn0.nsg13_hv_nmos[gm] @n.xhn0.nsg13_hv_nmos[gds] @n.xhn0.nsg13_hv_nmos[cgg]
save @n.xhn1.nsg13_hv_nmos[ids] @n.xhn1.nsg13_hv_nmos[gm] @n.xhn1.nsg13_hv_nmos[gds] @n.xhn1.nsg13_hv_nmos[cgg]
save @n.xhn2.nsg13_hv_nmos[ids] @n.xhn2.nsg13_hv_nmos[gm] @n.xhn2.nsg13_hv_nmos[gds] @n.xhn2.nsg13_hv_nmos[cgg]
save @n.xhn3.nsg13_hv_nmos[ids] @n.xhn3.nsg13_hv_nmos[gm] @n.xhn3.nsg13_hv_nmos[gds] @n.xhn3.nsg13_hv_nmos[cgg]
save @n.xhp0.nsg13_hv_pmos[ids] @n.xhp0.nsg13_hv_pmos[gm] @n.xhp0.nsg13_hv_pmos[gds] @n.xhp0.nsg13_hv_pmos[cgg]
save @n.xhp1.nsg13_hv_pmos[ids] @n.xhp1.nsg13_hv_pmos[gm] @n.xhp1.nsg13_hv_pmos[gds] @n.xhp1.nsg13_hv_pmos[cgg]
save @n.xhp2.nsg13_hv_pmos[ids] @n.xhp2.nsg13_hv_pmos[gm] @n.xhp2.nsg13_hv_pmos[gds] @n.xhp2.nsg13_hv_pmos[cgg]
save @n.xhp3.nsg13_hv_pmos[ids] @n.xhp3.nsg13_hv_pmos[gm] @n.xhp3.nsg13_hv_pmos[gds] @n.xhp3.nsg13_hv_pmos[cgg]
dc vgh 0 1.8 0.01
wrdata hv.dat all
.endc
.end
