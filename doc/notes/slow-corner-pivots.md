# Slow corner run time and operating points

## Cause

In the clean-clone run of the commit titled "README: layout and crossings folders" the slow corner of
check_edge, check_lift and the frame took 40 to 70 minutes each on the extracted pixel, three to four
times the typical corner. The frame's own counts (ngspice `rusage`) showed where: the dark frame at slow
took about as many Newton iterations as at tt (50,520 against 51,793), but spent 2,665 s in the matrix
factor against 182 s at tt, while the device load took about the same time.

Sparse 1.3, ngspice's default solver, takes a pivot under its absolute threshold `pivtol` (1e-13 by
default) as zero and picks another, which fills the matrix in. At 0 C on the ss corner the off switches'
leakage conductances fall under 1e-13 S, so the factor kept reordering around them and the matrix
stayed dense. Raising the relative threshold (`pivrel=1e-6`) did not help: the first 30 us of
check_edge at slow had not finished after 13 CPU minutes. KLU factored the same window in 11.9 s but
failed every stepping method of the operating point, also with the storage nodes defined, and fell back
to the transient operating point. With `pivtol=1e-22` Sparse factors that window at slow in 22.5 s, its
operating point converges by dynamic gmin stepping, and the whole window takes 179 s (one run each,
tt: 175 s).

The configuration sets `pivtol=1e-22` for every bench (`[spice] options` in signoff/column.toml and
signoff/tile.toml). check_edge at slow then ran in 6.0 minutes alone with the same figures as before
(0 wrong, rail droop 0.189 mV).

## Operating points

The logic's reset left the storage reset off (srst_n high), so every Cs and the node between the two
storage reset devices were held only by femtoamp leakage at time zero. With gmin stepping at 1e-12 S
the solver converged, and the last step down to the benches' 1e-15 S failed. A 100 Gohm resistor on
cs or on that middle node alone made the operating point of the dac bench at slow converge; one on any
other pixel node did not. In check_edge at tt the failed stepping attempts cost 78 s before the
transient fallback found the point.

The logic now holds the storage reset on while it is in reset (column_control's reset vector and the
XSPICE register of srst_n), so that every storage node sits at vddh at power-up, as a designer would
want anyway: no pixel starts with a floating Cs. The search's first step resets the storage nodes
regardless, so the frame is unchanged. The operating point of check_edge at tt then converges by
dynamic gmin stepping in 25 s. The dac bench's pixels, which stand only for the rail's load, hold their
storage reset on for the same reason.
