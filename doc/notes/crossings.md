# Crossing corners

The column slice is judged in CI at the three corners of signoff/column.limits.toml (tt, slow and fast). The ranges of the specification (vdd 1.08 to 1.32 V, vddh 1.65 to 1.95 V, 0 to 70 C) also allow combinations that those corners leave out. crossings/column.toml includes signoff/column.toml and adds the eight corners below, and `make crossings` runs the block benches, trim and the frame there without mismatch (`signoff sim crossings/column.toml BENCHES --corner ... --samples 0`), outside CI.

| Corner | MOS | vdd (V) | vddh (V) | Temperature (C) | res and cap | hbt |
| --- | --- | --- | --- | --- | --- | --- |
| sf | sf | 1.20 | 1.80 | 27 | typical | typical |
| fs | fs | 1.20 | 1.80 | 27 | typical | typical |
| slow_cold_high | ss | 1.32 | 1.95 | 0 | wcs | wcs |
| fast_hot_low | ff | 1.08 | 1.65 | 70 | bcs | bcs |
| vdd_high_vddh_low | tt | 1.32 | 1.65 | 27 | typical | typical |
| vdd_low_vddh_high | tt | 1.08 | 1.95 | 27 | typical | typical |
| ss_bcs | ss | 1.08 | 1.65 | 0 | bcs | wcs |
| ff_wcs | ff | 1.32 | 1.95 | 70 | wcs | bcs |

The slow corner is already slow and cold at the low supplies, so slow_cold_high takes ss at 0 C to the high supplies. fast_hot_low is the fast corner at the low supplies. The two supply crossings sit at tt. ss_bcs and ff_wcs keep the supplies and temperature of slow and fast and turn the resistors and capacitors to the opposite case. No block contains an HBT.

## Results

The benches column_blocks, readout, droop and settle ran at all eight crossings in one `signoff sim` run of the commit "Planted replica force fault caught by check_edge, tile droop bench, crossing corners as a make target, pd leakage attempts and the n-well junction note", on the schematic netlists (the pixel with its four footer stages and estimated wire loads, before the drawn pixel and tile were merged). Every row that these benches carry was met at every crossing, and every run finished without a simulation error.

### Column load and sample-and-hold

benches/column_blocks.sp. flag_read (column_blocks.flag_ok) is 1 at every crossing.

| Corner | Leg at 0.1 V (uA) | Leg at 1.0 V (uA) | Leg off (nA) | Slicer trip (V) | Kept flag (V) | Idle supply (nA) |
| --- | --- | --- | --- | --- | --- | --- |
| sf | 1.28 | 1.71 | 0.010 | 0.443 | 0.839 | 0.76 |
| fs | 1.33 | 1.76 | 0.067 | 0.328 | 0.882 | 2.07 |
| slow_cold_high | 1.23 | 1.64 | 0.037 | 0.415 | 0.936 | 0.44 |
| fast_hot_low | 1.40 | 1.86 | 0.686 | 0.375 | 0.786 | 5.07 |
| vdd_high_vddh_low | 1.31 | 1.74 | 0.029 | 0.441 | 0.736 | 1.96 |
| vdd_low_vddh_high | 1.30 | 1.73 | 0.029 | 0.338 | 0.985 | 0.64 |
| ss_bcs | 1.22 | 1.63 | 0.002 | 0.341 | 0.691 | 0.13 |
| ff_wcs | 1.41 | 1.87 | 0.686 | 0.499 | 1.034 | 11.61 |

### Readout

benches/readout.sp, the row readout_gain (at most 1 %).

| Corner | readout_gain_error_pct | dim_mantissa_error_pct | Swing (mV) | Dark (V) | Bright (V) |
| --- | --- | --- | --- | --- | --- |
| sf | 0.003 | 0.039 | 257 | 0.719 | 0.462 |
| fs | 0.109 | 0.045 | 259 | 0.760 | 0.500 |
| slow_cold_high | 0.029 | 0.020 | 284 | 0.809 | 0.526 |
| fast_hot_low | 0.083 | 0.034 | 232 | 0.674 | 0.442 |
| vdd_high_vddh_low | 0.524 | 0.450 | 281 | 0.668 | 0.388 |
| vdd_low_vddh_high | 0.182 | 0.199 | 234 | 0.809 | 0.575 |
| ss_bcs | 0.067 | 0.018 | 228 | 0.576 | 0.348 |
| ff_wcs | 0.068 | 0.024 | 287 | 0.910 | 0.623 |

### Storage droop

benches/droop.sp, the row storage_droop (at most 20 mV). The changes are those of a dark pixel (xp0) and a bright pixel (xp1) over the 1 ms hold.

| Corner | droop_mv | Dark change (mV) | Bright change (mV) | Bright pd at transfer (V) |
| --- | --- | --- | --- | --- |
| sf | 0.650 | +0.65 | +0.28 | 0.112 |
| fs | 0.451 | +0.45 | -0.13 | 0.109 |
| slow_cold_high | 0.519 | +0.52 | +0.26 | 0.091 |
| fast_hot_low | 1.899 | +1.90 | +0.85 | 0.132 |
| vdd_high_vddh_low | 0.845 | +0.84 | +0.18 | 0.116 |
| vdd_low_vddh_high | 0.335 | +0.34 | +0.14 | 0.105 |
| ss_bcs | 0.620 | +0.62 | +0.30 | 0.088 |
| ff_wcs | 1.477 | +1.48 | +0.55 | 0.141 |

### Column settling

benches/settle.sp, the row column_settling (at most 2 mV).

| Corner | error_mv | Dark (V) | Bright (V) | Kept flag (V) | flag_ok |
| --- | --- | --- | --- | --- | --- |
| sf | 0.079 | 0.705 | 0.460 | 0.841 | 1 |
| fs | 0.102 | 0.747 | 0.499 | 0.884 | 1 |
| slow_cold_high | 0.083 | 0.797 | 0.525 | 0.938 | 1 |
| fast_hot_low | 0.574 | 0.660 | 0.440 | 0.791 | 1 |
| vdd_high_vddh_low | 0.088 | 0.659 | 0.391 | 0.738 | 1 |
| vdd_low_vddh_high | 0.087 | 0.792 | 0.568 | 0.988 | 1 |
| ss_bcs | 0.096 | 0.566 | 0.348 | 0.692 | 1 |
| ff_wcs | 0.622 | 0.892 | 0.618 | 1.038 | 1 |


The worst figures are the settling error at ff_wcs (0.62 mV against 2 mV), the readout gain error at vdd_high_vddh_low (0.52 % against 1 %), where the follower's supply is lowest against the signal, and the storage droop at fast_hot_low (1.90 mV against 20 mV). The flag slicer trips 0.33 to 0.50 V, between the reset level (under 1 mV) and the kept flag (0.69 to 1.04 V), at every crossing.

### Rail DAC

benches/dac.sp with the rail loaded by seventeen extracted pixels, run at all eight crossings in one `signoff sim` run of the commit titled "Pending: slow corner and operating points traced (slow corner pivots note)" (`--samples 0 -j 1`, 8.9 minutes). Every row of the bench was met at every crossing.

| Corner | rail_droop (mV) | rail_step (mV) | rail_overshoot (mV) | rail_settle_wake (us) | rail_settle_step (us) | rail_lv_margin (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| sf | 1.09 | 9.99 | 45.0 | 0.23 | 0.33 | 59.9 |
| fs | 1.16 | 9.87 | 48.8 | 0.25 | 0.33 | 56.6 |
| slow_cold_high | 1.11 | 11.06 | 52.0 | 0.31 | 0.43 | 56.3 |
| fast_hot_low | 1.15 | 8.68 | 40.6 | 0.18 | 0.24 | 64.8 |
| vdd_high_vddh_low | 1.25 | 10.69 | 28.1 | 0.20 | 0.33 | 59.7 |
| vdd_low_vddh_high | 1.03 | 9.06 | 71.9 | 0.28 | 0.37 | 57.1 |
| ss_bcs | 1.19 | 8.73 | 58.0 | 0.33 | 0.56 | 31.1 |
| ff_wcs | 1.12 | 11.04 | 36.2 | 0.23 | 0.34 | 51.7 |

The largest overshoot is at vdd_low_vddh_high (71.9 mV against 100 mV), where the follower's well at vddh sits furthest above a low rail, and the least thin-oxide margin at ss_bcs (31.1 mV).

### Trim, check_edge and check_lift

benches/trim.py, check_edge.sp and check_lift.sp on the extracted pixel, run at all eight crossings in one `signoff sim` run of the commit titled "README: datasheet, plots and crossings targets" (`--samples 0 -j 2`, about 55 minutes). The run was stopped by hand once these 24 runs had finished, because the configuration's crossed-supply trim rows would have added sixteen more trim runs, so signoff printed no summary and the figures below are read from each run's log. "stopped" marks a run that ngspice ended with a time step too small.

| Corner | Trim code | trim_residual (mV) | untrimmed (mV) | trim_cycles | check_edge wrong | check_edge droop (mV) | check_lift (mV) | kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sf | 13 | 9.71 | 20.4 | 37.30 | 0 | 0.29 | 0.8754 | 16 |
| fs | stopped |  |  |  | 0 | 0.377 | stopped |  |
| slow_cold_high | 18 | 10.67 | 33.1 | 37.30 | 0 | 0.401 | 0.923 | 16 |
| fast_hot_low | 9 | 1.25 | 63.0 | 37.30 | 0 | 0.278 | 0.2802 | 13 |
| vdd_high_vddh_low | 24 | 3.17 | 89.4 | 37.30 | 0 | 0.538 | 0.2983 | 15 |
| vdd_low_vddh_high | 5 | 1.69 | 102.9 | 37.30 | stopped |  | stopped |  |
| ss_bcs | 14 | 6.78 | 10.8 | 37.30 | 0 | 0.165 | 0.7432 | 16 |
| ff_wcs | 14 | 6.54 | 16.3 | 37.30 | 0 | 0.553 | 1.1741 | 16 |

Every run that finished met its rows: the largest trim residual is 10.67 mV (slow_cold_high) against 15 mV, the search settles in 37.3 cycles everywhere, no check_edge decision is wrong, and a check lifts a kept pixel by 1.17 mV at most (ff_wcs) against 6 mV with at least 13 pixels kept.

Four of the 24 runs stopped with a time step too small: the trim search at fs (23.502 us), check_edge at vdd_low_vddh_high (12.518 us), and check_lift at fs (16.502 us) and vdd_low_vddh_high (5.518 us). Each stop falls 2 to 18 ns after a falling clock edge, where the flag flip-flop samples, and ngspice names pixel 0's photodiode junction, as in the frame's stops (frame step control note). The cause is not found. The frame bench repeats a stopped run at a 40 ns maximum step, but the trim search and the two decks have no such repeat, so these four cases give no figure. They stay listed under crossings in signoff/pending.

The trim search now repeats a stopped run once at a 40 ns maximum step, as the frame does, and prints that it did. Rerun at fs (`signoff sim crossings/column.toml trim --corner fs --samples 0`, commit titled "Trim: repeat a stopped search at 40 ns"), the search stopped at 50 ns and finished at 40 ns: code 17, trim_residual 2.58 mV, untrimmed 7.4 mV, 37.3 cycles, and at fs with the crossed supplies 7.93 mV (vdd 1.32 V, vddh 1.65 V) and 2.26 mV (vdd 1.08 V, vddh 1.95 V). check_edge and check_lift are decks that signoff runs once, so they have no such repeat.

## Not run

The frame was not run at the crossings for this design, and column_blocks, readout, droop and settle were not rerun on the extracted pixel and tile. A frame at a crossing takes about 25 CPU minutes, so the eight take about 100 minutes on this machine's two cores (estimated from the runs at the CI corners, not measured). These items stay on the pending list (crossings, crossed_supplies).
