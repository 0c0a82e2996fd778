# Trim DAC: sleep between checks

The rail is needed only from the boost to the end of a check, about 15 us a frame and the 37 cycles of the search, so the string, the reference and the follower's bias conduct only while the logic asserts wake and boost. The idle draw was 5.77 uW at tt (1.20 uW in the string, 4.56 uW from vddh in the idle bias), 59 % of the column's power.

| Signal | Asserted | Effect |
|---|---|---|
| wake | one cycle ahead of boost, released with it | closes the string's foot (xfoot) |
| boost | two cycles ahead of cmp_en, released with it | turns on the reference (xenable) and releases the rail's park switch (xpark) |

While asleep the foot is open, so every tap, the tree and the follower's gate rest at vdd. xpark holds vrail at vdd, so the follower sits at VSG = 0, cmp_en_n stays high and every pixel keeps its input's source and well grounded. Nothing conducts, and the DAC draws 1 nW at tt and 10 nW at fast (dac bench, idle_uw).

The follower's gate must move from vdd to its tap before the bias comes on. A bias that comes on with the gate still at vdd drives the rail towards vddh, and the follower's gate capacitance couples that rise into select and the tree, which are thin-oxide nodes. The wake cycle lets the gate settle on the tap first. During that cycle the follower conducts from xpark, which costs a few picojoules a check.

## Reference

The bias no longer mirrors the column's nbias, whose boost edges it kicked by 34 to 49 mV. A diode-connected hv PMOS (xdiode) and a 67 kohm rppd (xreference) carry about 17 uA from vddh while boost is asserted, and xsource copies seven times that into the rail. The circuit has one operating point, so it needs no start-up circuit. The dac bench starts it at every wake and prints its settling. The current falls with vddh and with the diode's threshold at the slow corner, so the droop budget is met there (85 uA at slow) and the typical and fast corners carry more.

The boost current is set by the droop row. The charge that the pixels take from the rail at a wake, 77 fC at tt and 88 fC at fast (wake_charge_fc), would need under 2 uA to be replaced within 50 ns, and the follower holds the dip to 13 to 16 mV.

## String current

The string runs only while the rail is awake, so it carries 4 uA instead of 1 uA, which costs about 5 uW during the boost. Its Thevenin resistance at mid-string falls from about 0.3 Mohm to 75 kohm, and the follower's gate settles a quarter as slowly.

| Corner | Settling after the boost | Settling after a code step | Overshoot at the boost | Droop |
|---|---|---|---|---|
| tt | 0.24 us (0.55 us before) | 0.33 us (1.20 us) | 48 mV | 1.13 mV (1.50 mV) |
| slow | 0.47 us (0.68 us) | 0.75 us (1.83 us) | 57 mV | 1.37 mV (1.70 mV) |
| fast | 0.16 us | 0.22 us | 40 mV | 0.97 mV |

The figures are from `signoff sim signoff/column.toml dac` at each corner with the 4 um park (trim_dac-park.md). The earlier design did not print its overshoot.

## Failure on code changes while asleep

The first run of the sleeping DAC left the thin-oxide margin at -23 mV at tt and -34 mV at fast (mux3_2 at 1.32 V, mux1_11 at 1.45 V). The bench changed the code in the middle of a sleep. With every tree node at vdd only the PMOS halves of the transmission gates conduct, so the switches' gate charge is not cancelled and lifts the tree about 0.12 V past vdd. The logic changes the code only while the rail is awake, and its last search step lands at the edge where the rail sleeps, while the taps are still low. The bench now changes its codes at those sleep edges, and the least margin is 59 mV at tt, 35 mV at slow and 52 mV at fast, all on the code complements. A logic change that moves the code during a sleep would break this, and the dac bench's lv_margin_mv row catches it.
