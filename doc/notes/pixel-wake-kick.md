# Wake-up kick on pdx

The sleep inverter's output floated while asleep. At the wake it fell to ground and pulled pdx down by about
0.35 V through the overlap of the input pair, below pd in dim pixels, so the clamp drew about 0.2 fC out of
every such pd at every check. An NMOS parks the output low while the inverter sleeps.

The gate-input comparator that replaced the clamp and the sleep inverter (note "Charge taken from pd by the
check") has neither, and pd sees only the gate of its input device xin, so no path remains through which pdx
can draw charge from pd. The wake still lifts a floating pd through xin's gate, and that charge returns when
cmp_rail and pdx return to ground.
