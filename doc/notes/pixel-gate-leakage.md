# Thin-oxide gate on pd

The first pixel passed pd to the sleep inverter through an hv NMOS whose gate was tied to vddh, as planned.
In a single-pixel check bench pd fell by 0.3 V in 9 us with no photocurrent. The kit's lv NMOS leaks about
0.9 nA per um2 of gate at 1.2 V (1.1 nA for a 0.15/8 device at tt, 5.4 nA at fast), far above the 15 pA of
the dimmest pixel. Switching the lv input off pd between checks does not help either, because at each check
its gate charge would share with pd and add an error of Cg/Cpd per check to every pixel.

The fix keeps every lv gate off pd. An hv clamp connects pd to a small node pdx, which is precharged to vdd
between checks. During a check the clamp's gate is driven to the trimmed rail, so it conducts only where pd
lies below the rail less its threshold. Pixels above the trip exchange no charge, and pixels below it are
reset anyway. The sleep inverter then resolves pdx, and the rail sets the trip with a sensitivity near one.
