# Storage droop

The droop bench (benches/droop.sp) holds mantissas in pixel_tile for 1 ms. Pixels xp0 and xp3 store a dark level and xp1 and xp2 a bright one, so each column holds one of each. The levels are made by the pixel's own sequence: a frame start, an exposure of 32 us, the storage reset, the shutter and the next frame start. The bright pixels are lit with 0.55 nA per volt of vdd, which brings pd to about 0.1 vdd at the end of the exposure at every corner.

During the hold the new frame integrates. grst_n and arm_n are released, the bright pixels stay lit, so their pd falls into forward bias within some tens of microseconds, and every other control is idle. The rail comes from trim_dac at the middle code, and col0 and col1 sit on the two legs of a column_load whose switches are off. The hold starts 0.1 us after grst_n rises, and droop_mv is the largest excursion of any Cs from its starting value within the following 1 ms.

## Results

Schematic of pixel_tile, trim_dac and column_load. The row is judged at the fast corner only.

| Corner | Dark level | Bright level | Dark pixel change | Bright pixel change | droop_mv |
| --- | --- | --- | --- | --- | --- |
| fast (ff, 1.32 V, 1.95 V, 70 C) | 1.863 V | 1.616 V | -1.17 mV | +1.86 mV | 1.86 |
| tt | 1.720 V | 1.514 V | +0.49 mV | +0.27 mV | 0.49 |
| slow (ss, 1.08 V, 1.65 V, 0 C) | 1.576 V | 1.405 V | +0.49 mV | +0.29 mV | 0.49 |

At the fast corner a dark Cs falls because the shutter leaks into pd. Its gate sits at vddh, only 0.09 V above its source at 1.86 V, so it carries about 0.2 pA. A bright Cs rises, because the storage reset stack and the PMOS junctions on Cs feed it from vddh. At tt and slow both levels rise by a few tenths of a millivolt, because the follower's floating source climbs by about 0.1 V during the hold and lifts Cs through the gate-source capacitance. Every case is far inside the 20 mV limit.

The stored levels lie above the 1.33 to 1.64 V that the pixel budget assumes, because pd has less capacitance than planned (see storage-pd-capacitance.md).

The bench's entry must carry `as_printed = ["droop_mv"]`. Without it, signoff reads the sub-millivolt figures at tt and slow as printed without their unit prefix and reports the row as not measured.
