# Pixel power bench: photocurrent and check windows

The pixel must reset at the first two checks and keep its charge at the third, so pd has to lie clearly below the trip at the first two and clearly above it at the third. With a constant photocurrent this is set by the windows before the checks. The shortest window before the third check is 5 us, from the conditional reset of the second check to the third eval, because the compressed frame keeps the boost, precharge, flag read and clear cycles at their real length.

Two earlier settings failed. With 17 us windows and 1.3 nA, pd came to 0.45 V at the first check at the fast corner and the pixel reset at no check, because the sleep inverter then tripped near 0.4 V, below the clamp (see pixel-stage1-trip.md). With 25 us windows and 1.5 nA on the pixel that followed, pd sat near the trip at the third eval and the transient stopped with a time step too small on the photodiode. The bench now uses 1 nA with 30 us windows before the first two checks. pd then reaches about 0.3 V (tt) to 0.5 V (fast) at the first two evals and is still at 1.0 V (tt) to 1.15 V (fast) at the third.

At every wake pdx falls from vdd to about 0.85 V at tt and 1.07 V at fast before the clamp conducts, even with pd held at vdd. The path is the gate of xn1, whose source and drain are pulled down when the footer opens. With xn1's gate moved off pdx in a test copy, pdx stayed at 1.16 V. The sleep inverter trips at 0.79 V (tt) and 1.0 V (fast), so a pixel far above the trip keeps only about 60 mV of margin there. This is left to the pixel's owner.
