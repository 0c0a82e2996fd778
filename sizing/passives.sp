rhigh resistance and cmim capacitance
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27

* rhigh, 0.1 V across each
vr top 0 0.1
vr0 top r0 0
xr0 r0 0 0 rhigh w=1u l=2u
vr1 top r1 0
xr1 r1 0 0 rhigh w=1u l=5u
vr2 top r2 0
xr2 r2 0 0 rhigh w=1u l=10u
vr3 top r3 0
xr3 r3 0 0 rhigh w=1u l=20u
vr4 top r4 0
xr4 r4 0 0 rhigh w=1u l=50u
vr5 top r5 0
xr5 r5 0 0 rhigh w=0.5u l=2u
vr6 top r6 0
xr6 r6 0 0 rhigh w=0.5u l=5u
vr7 top r7 0
xr7 r7 0 0 rhigh w=0.5u l=10u
vr8 top r8 0
xr8 r8 0 0 rhigh w=0.5u l=20u
vr9 top r9 0
xr9 r9 0 0 rhigh w=0.5u l=50u

* cmim, 1 V ac
vc plate 0 dc 0 ac 1
vc0 plate c0 0
xc0 c0 0 cap_cmim w=5u l=5u
vc1 plate c1 0
xc1 c1 0 cap_cmim w=10u l=10u
vc2 plate c2 0
xc2 c2 0 cap_cmim w=20u l=20u
vc3 plate c3 0
xc3 c3 0 cap_cmim w=40u l=40u

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
op
foreach k 0 1 2 3 4 5 6 7 8 9
  let res = 0.1/i(vr$k)
  echo "res_$k = $&res"
end
ac lin 1 1meg 1meg
foreach k 0 1 2 3
  let cap = imag(i(vc$k))/(2*pi*1e6)
  echo "cap_$k = $&cap"
end
.endc
.end
