# Trim DAC: placing tap 16

The string's taps scale with vdd, and tap 16 is the one value that sizing/trim_dac.py takes from simulation (MIDDLE_TAP). Every other tap follows from it and from the 13.9 mV tap step. It is placed with the trim bench, because the rail's offset from the tap depends on the follower's bias and well, and the replica's trip on the comparator, neither of which the sizing tables hold.

## Shift after the sleeping DAC

The rail at every code rose by about 15 mV at tt with the sleeping DAC, whose own reference gives the follower about 120 uA at tt against the earlier 85 uA (dac bench, rail_min_v and rail_max_v). With tap 16 left at 0.462 V the trim residual rose from 1.07 to 3.89 mV at tt and from 2.39 to 4.94 mV at vdd 1.32 V with vddh 1.65 V. Before the sleeping DAC the replica's trip at code 16 lay 18.8 mV from vdd/2 at tt, so code 16 was not centred then either.

## Placement

The search keeps the highest code whose trip lies below the replica's pd, and the replica's release kick lifts pd by about half a step, so the residual is the distance from vdd/2 to the nearest code's trip. The step is 9 mV at slow and 11 mV at fast, and the trips at those corners sit at different fractions of a step, so one tap position cannot put all three on a code. With tap 16 at 0.481 V the trip at code 16 lay 0.4 mV from vdd/2 at tt, slow trimmed to 1.0 mV, and fast to 5.5 mV, past the 5 mV stretch row. Tap 16 is now at 0.484 V, which splits the fast and slow errors.

| Case | Tap 16 at 0.462 V | 0.481 V | 0.484 V |
|---|---|---|---|
| tt | 3.89 mV | 0.39 mV | 1.65 mV (code 16) |
| slow | not run | 0.99 mV | 2.83 mV (code 18) |
| fast | not run | 5.5 mV | 2.90 mV (code 12) |
| vdd 1.32 V, vddh 1.65 V (tt) | 4.94 mV | not run | 1.12 mV (code 25) |
| vdd 1.08 V, vddh 1.95 V (tt) | no operating point | not run | 1.23 mV (code 5) |

The residuals are trim.residual_mv from `signoff sim signoff/column.toml trim`. The fast figure at 0.481 V is the bisected trip of a run stopped before it printed.
