* three nets and two supplies, totals worked out by hand
.subckt small pd qb wr vdd vss
X0 vss pd dpantenna l=6.5u w=6.5u
Cw0 pd vss 2f
Cw1 pd wr 0.5f
Cw2 pd qb 1.5e-16
Cw3 qb wr 250a
Cw4 pd vdd 0.001p
Cw5 wr pd 0.25f
Cw6 qb vss 4e-15
.ends small
