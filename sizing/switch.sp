on-resistance of the lv transmission gate and the hv nmos switch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27

vdd vdd 0 1.2
vin in 0 0

* each switch sits across a 10 mV source from the swept input
vtg0 atg0 in 10m
xtgn0 atg0 vdd in 0 sg13_lv_nmos w=1u l=0.13u
xtgp0 atg0 0 in vdd sg13_lv_pmos w=1u l=0.13u
vtg1 atg1 in 10m
xtgn1 atg1 vdd in 0 sg13_lv_nmos w=1u l=0.5u
xtgp1 atg1 0 in vdd sg13_lv_pmos w=1u l=0.5u
vtg2 atg2 in 10m
xtgn2 atg2 vdd in 0 sg13_lv_nmos w=1u l=1u
xtgp2 atg2 0 in vdd sg13_lv_pmos w=1u l=1u

vhs0 ahs0 in 10m
xhs0 ahs0 vdd in 0 sg13_hv_nmos w=1u l=0.45u
vhs1 ahs1 in 10m
xhs1 ahs1 vdd in 0 sg13_hv_nmos w=1u l=1u
vhs2 ahs2 in 10m
xhs2 ahs2 vdd in 0 sg13_hv_nmos w=1u l=2u

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vtg0) i(vtg1) i(vtg2) i(vhs0) i(vhs1) i(vhs2)
dc vin 0 1.2 0.02
wrdata switch.dat all
.endc
.end
