# Pixel power bench: photocurrent, check windows and solver

The pixel must reset at the first two checks and keep its charge at the third, so pd has to lie clearly below the trip at the first two and clearly above it at the third. With a constant photocurrent this is set by the windows before the checks. The shortest window before the third check is 5 us, from the conditional reset of the second check to the third eval, because the compressed frame keeps the boost, precharge, flag read and clear cycles at their real length.

Two earlier settings failed. With 17 us windows and 1.3 nA, pd came to 0.45 V at the first check at the fast corner and the pixel reset at no check, because the sleep inverter then tripped near 0.4 V, below the clamp (see pixel-stage1-trip.md). With 25 us windows and 1.5 nA on the pixel that followed, pd sat near the trip at the third eval and the transient stopped with a time step too small on the photodiode. The bench now uses 1 nA with 30 us windows before the first two checks. pd then reaches 0.32 V (slow) to 0.54 V (fast) at the first two evals and is still at 0.91 V (slow) to 1.15 V (fast) at the third.

On the pixel without xpark1, pdx fell from vdd to about 0.85 V at tt at every wake, even with pd held at vdd, through the gate of xn1. That left about 60 mV above the inverter's trip for a pixel far above the trip. With out1 parked low between checks, pdx now rises slightly at the wake instead.

With xpark1 in place, the fast run once cleared the latch at the wake of the second check, with eval low and no device current on q to account for it. The same netlist with zero-volt probes on q kept the latch set. Lowering trtol from the default to 1 removes the flip at a small cost in run time, and a maximum step of 5 ns does the same at twice the run time.
