# Storage droop

The droop bench (benches/droop.sp) holds mantissas in pixel_tile for 1 ms. Pixels xp0 and xp3 store a dark level and xp1 and xp2 a bright one, so each column holds one of each. The rail comes from trim_dac at code 16, and col0 and col1 sit on the two legs of a column_load whose switches are off, each line with 0.3 pF for sixteen pixels and its wire. gmin is 1e-18 S so that the solver's own conductance adds no leakage to Cs.

The levels are made by the pixel's own sequence.

| Time (us) | Step |
| --- | --- |
| 0 to 1 | wr with clr, the clear that ends every frame |
| 0 to 2 | frame start (grst_n and arm_n low) |
| 2 to 34 | exposure |
| 32 to 33 | storage reset (srst_n low) |
| 34 to 34.5 | transfer (sh_n low) |
| 35 to 37 | next frame start |
| 37.1 to 1037.1 | hold |

The opening clear drives every Cs to ground, so the operating point does not depend on a floating storage node (see the note "Bench operating points with floating storage nodes"). The bright pixels are lit with 0.95 nA per volt of vdd, which brings their pd to about 0.1 vdd at the transfer (0.111 V at tt and 0.141 V at fast, see the note "Droop bench bright level"). The bench stops with an error when the bright pd at the transfer lies outside 0.05 vdd to 0.15 vdd. The dark pixels keep pd at vdd.

During the hold the new frame integrates. grst_n and arm_n are released, the bright pixels stay lit, so their pd falls into forward bias within some tens of microseconds, and every other control is idle. droop_mv is the largest excursion of any Cs from its value 0.1 us after grst_n rises, within the following 1 ms. The bench also prints each pixel's excursion and change over the hold, the two stored levels and the bright and dark pd at the transfer.

The bench's entry must carry `as_printed = ["droop_mv"]`. Without it, signoff reads sub-millivolt figures as printed without their unit prefix and reports the row as not measured.

## Results of the first cut

The figures below come from the first-cut bench and pixel, with about 17 fF on pd, the bright pixels lit at 0.55 nA per volt of vdd and no opening clear. The row is judged at the fast corner only.

| Corner | Dark level | Bright level | Dark pixel change | Bright pixel change | droop_mv |
| --- | --- | --- | --- | --- | --- |
| fast (ff, 1.32 V, 1.95 V, 70 C) | 1.863 V | 1.616 V | -1.17 mV | +1.86 mV | 1.86 |
| tt | 1.720 V | 1.514 V | +0.49 mV | +0.27 mV | 0.49 |
| slow (ss, 1.08 V, 1.65 V, 0 C) | 1.576 V | 1.405 V | +0.49 mV | +0.29 mV | 0.49 |

At the fast corner a dark Cs fell because the shutter leaked into pd. Its gate sits at vddh, which was only 0.09 V above its source at 1.86 V, so it carried about 0.2 pA. A bright Cs rose, because the storage reset stack and the PMOS junctions on Cs fed it from vddh. At tt and slow both levels rose by a few tenths of a millivolt, because the follower's floating source climbed by about 0.1 V during the hold and lifted Cs through the gate-source capacitance. Every case was far inside the 20 mV limit. The stored levels lay above the 1.33 to 1.64 V of the pixel budget because pd then had less capacitance than planned (see the note "Capacitance of pd and the transfer gain").
