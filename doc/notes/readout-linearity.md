# Readout linearity

The readout chain takes the storage node through the pixel's follower (xsf) and row switch (xrs) onto col, where one leg of column_load sinks the follower's current, and then through the multiplexer and track-and-hold of sample_hold onto vout. The readout bench (benches/readout.sp) holds pd at a level, writes it onto Cs with the pixel's own storage reset and shutter, and reads the pixel for 5 us with 4 us of tracking, taking vout 0.8 of the way into the hold. It steps Cs from the dark level (0.74 vddh + 0.26 vdd) down to the brightest level (0.74 vddh), and every read uses the measured Cs, so the shutter's own charge injection does not count against the chain.

| Figure | Meaning |
| --- | --- |
| readout_gain_error_pct | gain at the dark level (a step of half the dimmest signal) against the gain over the full swing, magnitude |
| dim_mantissa_error_pct | the dimmest pixel's mantissa (about 27 mV at vout) against a least-squares line through the origin and every mantissa, magnitude |
| dim_mantissa_mv, swing_mv | the dimmest mantissa and the full swing at vout |
| full_gain | gain from Cs to vout over the full swing |
| dark_v, bright_v | vout at the dark and brightest levels |

The run log also prints both errors with their signs.

## Failure

The first design compressed dim mantissas against bright ones. Its follower was 0.83/0.45 um with a 3.21/0.45 um row switch in its source, and each leg was six single units of the reference (w=4u l=2u). The readout bench on those netlists gave a gain error of 1.36 % at tt, 1.01 % at slow and 1.85 % at fast, and the dimmest mantissa missed the line by 1.04 %, 0.79 % and 1.38 %.

## Cause

DC sweeps of the chain alone (the follower, row switch and leg from an ideal level on the follower's gate, tt) split the error. A leg of higher output resistance alone left it at 1.3 %. The main cause was the follower's own drain conductance. Its drain sits at vddh while its source follows the level, and at 0.45 um the current rises enough with that drain voltage to take 1.2 % off the gain near the dark level. At 1 um it hardly does. What remains is the follower's body effect, which alone gives the dark level about 0.7 % more gain than the full swing (measured with a row switch 30 um wide). The row switch's drop rises from 1.8 mV at the brightest level to 4 mV at the dark level (tt), and that rise takes out most of the body effect.

A row switch in the follower's drain was tried and dropped. The unselected followers then keep their channels on with their sources on col, so a held pixel's read depends on the level of the row read before it (0.31 mV at tt in a three-pixel deck, against 0.001 mV with the switch in the source), and the floating drains kept that deck's operating point from converging.

## Fix

| Device | Before | After | Reason |
| --- | --- | --- | --- |
| xsf | 0.83/0.45 um | 1.36/1 um | gm/ID 11 at 1.6 uA, drain conductance out of the gain |
| xrs | 3.21/0.45 um | 3.71/0.45 um | gm/ID 20 at the leg's 1.9 uA peak, drop offsets the body effect |
| leg | six units, m=6 | two units in series, m=12 each | the leg's rise with its line falls from 70 % to 29 % per volt (tt) |
| leg switch | 1.88/0.13 um | 1.43/0.13 um | 1 mV at the new 1.9 uA peak |

The stack is made of reference units, because a single longer device does not track the reference's threshold, and its current moves by nearly a factor of two between the slow and fast corners. The follower now runs at 1.59 to 1.70 uA at tt over the frame's levels (1.43 to 1.54 uA at slow, 1.78 to 1.88 uA at fast), from the DC sweeps.

## Results

Every figure below is from `signoff sim signoff/column.toml BENCH --corner C` on the schematic netlists.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| readout_gain_error_pct | 0.074 | 0.033 | 0.069 |
| dim_mantissa_error_pct | 0.016 | 0.005 | 0.011 |
| dim_mantissa_mv | 29.1 | 25.5 | 32.6 |
| bright_v (V) | 0.481 | 0.349 | 0.623 |
| leg current at 0.1 V (uA, column_blocks) | 1.30 | 1.22 | 1.40 |
| leg current at 1.0 V (uA, column_blocks) | 1.73 | 1.62 | 1.87 |
| leg knee (V, column_blocks) | 0.078 | 0.086 | 0.071 |

The brightest level at slow leaves col at 0.35 V, well above the leg's 0.086 V knee. The settle bench at slow gives 0.081 mV against 2 mV, and column_power at tt gives 9.20 uW against 15 uW.

The legs now put four times the gate area on nbias, so nbias recovers more slowly from the kicks of the legs switching and of the line's steps. In column_blocks at fast, the first dark read 4 us after the flag rows sits 0.92 mV below its settled value, where the same deck with the six-unit legs gave 0.34 mV. Reads that follow each other with ld held on settle within 0.015 mV, as the mantissa readout of a frame does. The kept flag level falls by about 20 mV at slow (settle bench, 0.691 V), and the slicer's trip sits at 0.46, 0.51 and 0.48 of the flag swing at tt, slow and fast (column_blocks).

The frame, trim and check_edge benches have not been run on these netlists.
