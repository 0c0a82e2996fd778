# Crossing corners

The column slice is judged in CI at the three corners of signoff/column.limits.toml (tt, slow and fast). The ranges of the specification (vdd 1.08 to 1.32 V, vddh 1.65 to 1.95 V, 0 to 70 C) also allow combinations that those corners leave out. The shortest bench of each block was run once at six such crossings, outside CI, on the schematic netlists of spice/ and without mismatch. A scratch configuration includes signoff/column.limits.toml, lists the cells and benches of signoff/column.toml and adds the corners below, and each run is `signoff sim CONFIG BENCH --corner NAME --samples 0`.

| Corner | MOS | vdd (V) | vddh (V) | Temperature (C) | res and cap | hbt |
| --- | --- | --- | --- | --- | --- | --- |
| sf | sf | 1.20 | 1.80 | 27 | typical | typical |
| fs | fs | 1.20 | 1.80 | 27 | typical | typical |
| slow_cold_high | ss | 1.32 | 1.95 | 0 | wcs | wcs |
| fast_hot_low | ff | 1.08 | 1.65 | 70 | bcs | bcs |
| ss_bcs | ss | 1.08 | 1.65 | 0 | bcs | wcs |
| ff_wcs | ff | 1.32 | 1.95 | 70 | wcs | bcs |

The slow corner is already slow and cold at the low supplies, so slow_cold_high takes ss at 0 C to the high supplies. fast_hot_low is the fast corner at the low supplies. ss_bcs and ff_wcs keep the supplies and temperature of slow and fast and turn the resistors and capacitors to the opposite case. No block contains an HBT, so its setting changes nothing.

The rows that these benches carry are dac.droop_mv, dac.step_min_mv, column_blocks.flag_ok, droop.droop_mv and settle.error_mv, with their limits in the configuration. The design also requires each pixel trip to lie between 0.25 and 0.75 of vdd and the flag slicer to trip midway between the two flag levels. The dac bench measures its rail window with range_low_mv and range_high_mv, which are positive when code 0 reaches vdd - 160 mV and code 31 reaches vdd + 150 mV.

## Results

### Trim DAC

benches/dac.sp, schematic of trim_dac.

| Corner | Code 0 (V) | Code 31 (V) | Span (mV) | Code 16 above vdd (mV) | range_low_mv | range_high_mv | Smallest step (mV) | Settling (us) | droop_mv | Wake recovery (ns) | Idle power (uW) | Boosted power (uW) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sf | 1.086 | 1.398 | 313 | +47 | -46 | +48 | 10.08 | 0.44 | 1.73 | 15 | 5.6 | 166 |
| fs | 1.138 | 1.451 | 313 | +99 | -98 | +101 | 10.07 | 0.45 | 1.62 | 15 | 5.9 | 176 |
| slow_cold_high | 1.254 | 1.598 | 343 | +112 | -94 | +128 | 11.07 | 0.60 | 1.55 | 14 | 5.8 | 179 |
| fast_hot_low | 0.953 | 1.235 | 282 | +19 | -33 | +5 | 9.09 | 0.31 | 1.82 | 11 | 5.9 | 165 |
| ss_bcs | 1.099 | 1.381 | 282 | +164 | -179 | +151 | 9.09 | 0.38 | 1.84 | 14 | 4.6 | 127 |
| ff_wcs | 1.108 | 1.452 | 344 | -34 | +52 | -18 | 11.07 | 0.51 | 1.61 | 16 | 7.3 | 222 |

### Column load and sample-and-hold

benches/column_blocks.sp, schematics of column_load and sample_hold. The trip position is the slicer trip's place between the reset flag level (0) and the kept flag level (1).

| Corner | Leg at 0.1 V (uA) | Leg at 1.0 V (uA) | Knee (V) | Leg off (nA) | Slicer trip (V) | Kept flag (V) | Trip position | flag_ok | Mantissa error (mV) | Hold step (mV) | Idle supply (nA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sf | 1.31 | 2.42 | 0.106 | 0.009 | 0.443 | 0.787 | 0.56 | 1 | 0.01 | -4.2 | 0.76 |
| fs | 1.37 | 2.46 | 0.085 | 0.070 | 0.328 | 0.850 | 0.39 | 1 | 0.10 | -4.1 | 2.07 |
| slow_cold_high | 1.26 | 2.38 | 0.145 | 0.001 | 0.414 | 0.883 | 0.47 | 1 | 0.00 | -4.3 | 0.43 |
| fast_hot_low | 1.44 | 2.52 | 0.073 | 0.858 | 0.375 | 0.754 | 0.50 | 1 | 0.33 | -4.0 | 5.07 |
| ss_bcs | 1.25 | 2.35 | 0.144 | 0.001 | 0.337 | 0.636 | 0.53 | 1 | 0.00 | -4.7 | 0.13 |
| ff_wcs | 1.44 | 2.53 | 0.074 | 0.858 | 0.499 | 1.003 | 0.50 | 1 | 0.34 | -2.4 | 11.61 |

### Trip at the middle code

benches/trip_match.sp, schematics of pixel, replica, column_load and trim_dac. Without mismatch the pixel and the replica are identical, so the offset is zero by construction. The last two columns estimate the rail change that brings the replica trip to vdd/2 and the code that gives it. They use the dac bench's levels at the same corner and a trip sensitivity of one to the rail. At a sensitivity of 0.5 the codes would lie between 10 and 25.

| Corner | Pixel trip (V) | Replica trip (V) | Trip / vdd | offset_mv | Rail change for vdd/2 (mV) | Estimated code |
| --- | --- | --- | --- | --- | --- | --- |
| sf | 0.5526 | 0.5526 | 0.460 | 0 | +47 | 21 |
| fs | 0.6306 | 0.6306 | 0.526 | 0 | -31 | 13 |
| slow_cold_high | 0.6484 | 0.6484 | 0.491 | 0 | +12 | 17 |
| fast_hot_low | 0.5399 | 0.5399 | 0.500 | 0 | 0 | 16 |
| ss_bcs | 0.5015 | 0.5015 | 0.464 | 0 | +39 | 20 |
| ff_wcs | 0.6902 | 0.6902 | 0.523 | 0 | -30 | 13 |

### Storage droop

benches/droop.sp, schematics of pixel_tile, trim_dac and column_load. The changes are those of a dark pixel (xp0) and a bright pixel (xp1) over the 1 ms hold.

| Corner | Dark level (V) | Bright level (V) | Dark pixel change (mV) | Bright pixel change (mV) | droop_mv | Bright pd at transfer (V) |
| --- | --- | --- | --- | --- | --- | --- |
| sf | 1.649 | 1.469 | +0.59 | +0.32 | 0.586 | 0.590 |
| fs | 1.648 | 1.469 | +0.45 | +0.14 | 0.447 | 0.588 |
| slow_cold_high | 1.804 | 1.618 | +0.46 | +0.24 | 0.458 | 0.627 |
| fast_hot_low | 1.492 | 1.320 | +2.14 | +1.91 | 2.135 | 0.551 |
| ss_bcs | 1.493 | 1.320 | +0.57 | +0.33 | 0.568 | 0.527 |
| ff_wcs | 1.803 | 1.619 | +1.65 | +1.47 | 1.653 | 0.653 |

The bright pixels' pd ends the 32 us exposure between 0.47 and 0.51 of vdd at every crossing, not near the 0.1 vdd that the bench's comment gives. The bright level held is therefore closer to the dark one than the bench intends.

### Column settling

benches/settle.sp, schematics of pixel_tile, pixel, column_load and sample_hold.

| Corner | error_mv | Dark on vout (V) | Bright on vout (V) | Kept flag on vout (V) | flag_ok |
| --- | --- | --- | --- | --- | --- |
| sf | 0.041 | 0.723 | 0.487 | 0.825 | 1 |
| fs | 0.071 | 0.784 | 0.546 | 0.887 | 1 |
| slow_cold_high | 0.042 | 0.812 | 0.548 | 0.920 | 1 |
| fast_hot_low | 0.140 | 0.696 | 0.489 | 0.794 | 1 |
| ss_bcs | 0.050 | 0.575 | 0.364 | 0.671 | 1 |
| ff_wcs | 0.125 | 0.935 | 0.674 | 1.045 | 1 |

## Cases

The dac bench's rail window is not covered at any crossing. Code 0 stays above vdd - 160 mV by 46 mV at sf, 98 mV at fs, 94 mV at slow_cold_high, 33 mV at fast_hot_low and 179 mV at ss_bcs, and code 31 stays below vdd + 150 mV by 18 mV at ff_wcs. This is the miss that trim_dac-range.md describes at slow and fast, and it is largest where slow transistors meet fast passives. The replica's own target stays within the code range by the estimate in the trip table, but no trim was run at these corners to show it. The flag slicer moves away from midway at the process crossings, where it trips 0.39 of the way from the reset level to the kept level at fs and 0.56 at sf, although the flag reads are still correct there. Every other figure holds. The rail droop peaks at 1.84 mV (ss_bcs) and the smallest step is 9.09 mV. flag_ok is 1 in both benches at every crossing, and the trips lie between 0.46 and 0.53 of vdd. Storage droop peaks at 2.14 mV and the settling error at 0.14 mV, both at fast_hot_low. No block stopped working at any crossing.

## Runs

The five benches dac, column_blocks, trip_match, droop and settle ran once at each of the six crossings, 30 runs in all, and every run finished without a simulation error. The locked corners tt, slow and fast were not run here, because CI runs them. The benches frame, trim, check_edge, leakage, pixel_power and column_power were not run at the crossings. No mismatch samples were run, sf and fs were run only at the nominal supplies and 27 C, and no extracted netlist was used, because the tile is not drawn yet.
