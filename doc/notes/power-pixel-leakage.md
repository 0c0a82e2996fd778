# Pixel integrate-state current

The integrate-state current is taken after the third check, with the latch cleared (q low), Cs cleared and pd near 0.4 V. It is 217 pA at tt, 17.5 pA at slow and 6.5 nA at fast, almost all of it from vdd. The pixel power at fast is therefore 10.2 nW, of which 8.6 nW is leakage. The row is judged at tt only, where the pixel takes 1.6 nW.

Probes on each device at fast put 4.4 nA in xlatp2, which feeds qb and leaves through the off xlatn2 and the thin-oxide gates on qb, 1.7 nA in the off xarm (0.6/0.13) and 0.3 nA in xwakep. With q high, as from the frame start until the last reset, the vdd current at tt is about 133 pA instead of 217 pA, so the end state is the larger of the two. Longer or stacked latch and arm devices would lower the fast figure if it is ever judged.

The default gmin of 1 pS was lowered to 1e-15 S, because it would add about a picoampere per junction at these voltages. An abstol of 1e-15 A stopped the transient with a time step too small on vrail. Runs with 1e-13 and 1e-14 A gave the same figures as the default to within 0.01%, so the default is kept.
