delay of minimal lv and hv inverters into fixed loads
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27

vdd vdd 0 1.2
vin in 0 pulse(0 1.2 1n 50p 50p 20n 40n)

xln0 ol0 in 0 0 sg13_lv_nmos w=0.15u l=0.13u
xlp0 ol0 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
cl0 ol0 0 10f
xln1 ol1 in 0 0 sg13_lv_nmos w=0.15u l=0.13u
xlp1 ol1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
cl1 ol1 0 20f
xln2 ol2 in 0 0 sg13_lv_nmos w=0.15u l=0.13u
xlp2 ol2 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
cl2 ol2 0 40f
xln3 ol3 in 0 0 sg13_lv_nmos w=0.15u l=0.13u
xlp3 ol3 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
cl3 ol3 0 80f

xhn0 oh0 in 0 0 sg13_hv_nmos w=0.3u l=0.45u
xhp0 oh0 in vdd vdd sg13_hv_pmos w=0.6u l=0.45u
ch0 oh0 0 10f
xhn1 oh1 in 0 0 sg13_hv_nmos w=0.3u l=0.45u
xhp1 oh1 in vdd vdd sg13_hv_pmos w=0.6u l=0.45u
ch1 oh1 0 20f
xhn2 oh2 in 0 0 sg13_hv_nmos w=0.3u l=0.45u
xhp2 oh2 in vdd vdd sg13_hv_pmos w=0.6u l=0.45u
ch2 oh2 0 40f
xhn3 oh3 in 0 0 sg13_hv_nmos w=0.3u l=0.45u
xhp3 oh3 in vdd vdd sg13_hv_pmos w=0.6u l=0.45u
ch3 oh3 0 80f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
tran 5p 40n
foreach node ol0 ol1 ol2 ol3 oh0 oh1 oh2 oh3
  meas tran fall_$node trig v(in) val=0.6 rise=1 targ v($node) val=0.6 fall=1
  meas tran rise_$node trig v(in) val=0.6 fall=1 targ v($node) val=0.6 rise=1
end
.endc
.end
