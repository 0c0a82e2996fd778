* a capacitor line cut short
.subckt broken pd wr vss
Cw0 pd vss 2f
Cw1 pd wr
.ends broken
