# Pixel integrate-state current

The integrate-state current is taken after the third check, with the latch cleared (q low), Cs cleared and pd near 0.87 V (tt). It is 229 pA at tt, 19 pA at slow and 7.2 nA at fast, almost all of it from vdd. The pixel power is 1.64 nW at tt, where the row is judged, and 11.3 nW at fast, of which 9.5 nW is leakage.

| Device | tt | fast |
| --- | --- | --- |
| xlatp2 | 174 pA | 4.40 nA |
| xarm | 30 pA | 1.72 nA |
| xhead1 | 12 pA | 0.67 nA |
| xwakep | 7 pA | 0.31 nA |

The current in xlatp2 feeds qb and leaves through the off xlatn2 and the thin-oxide gates on qb. xarm (0.6/0.13) leaks into q against the latch. With q high, as from the frame start until the last reset, the vdd current at tt is about 151 pA instead of 229 pA, so the end state is the larger of the two.

The default gmin of 1 pS was lowered to 1e-15 S, because it would add about a picoampere per junction at these voltages. On an earlier version of the pixel, an abstol of 1e-15 A stopped the transient with a time step too small on vrail. Runs with 1e-13 and 1e-14 A gave the same figures as the default to within 0.01%, so the default is kept.
