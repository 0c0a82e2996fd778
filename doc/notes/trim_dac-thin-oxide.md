# Trim DAC: thin-oxide devices within their supply

The rail follower was an lv PMOS whose source and well sat on vrail, which runs up to 1.45 V at fast, and the boost edge lifted the tree's select node to 1.39 V there. Every node that touches an lv device must stay within vss - 0.1 V and vdd + 0.1 V.

The follower is now an hv PMOS (w = 9.99 um, l = 0.45 um, m = 79) with its drain at vss and its well at vddh, so vrail touches only hv devices. Its diode-connected foot is gone. Its offset is about 0.81 V at tt, so the taps sit at 0.24 to 0.67 V and the rail's kicks reach the tree through the gate only.

## Rail levels over the corners

An hv follower with its well on its source drifts by +80 mV at slow and -100 mV at fast, against +62 and -78 mV for the old lv follower. With the best rhigh string fitted to operating points of the whole block (boost high), the rail then missed the old levels by about +47 mV at slow and -50 mV at fast relative to tt. With the well at vddh, the body effect grows with vddh - vrail, which rises from slow to fast, and the same fit misses by about +18 and -15 mV. Half of the bottom resistor in rppd removes most of the rest, because rppd moves by a tenth over the corners where rhigh moves by a third.

The well at vddh also lowers the follower's gain to 0.724, so a tap step is 13.9 mV for a 10.1 mV rail step, and vddh reaches the rail with a gain of 0.27 (operating point at tt, code 16). The trim cancels a static vddh error.

| Corner | Rail range before | Rail range now | Steps now | Largest level change |
|---|---|---|---|---|
| tt | 1.112 to 1.425 V | 1.107 to 1.420 V | 9.96 to 10.20 mV | -4.8 mV |
| slow | 1.100 to 1.381 V | 1.102 to 1.384 V | 8.98 to 9.20 mV | +3.8 mV |
| fast | 1.107 to 1.452 V | 1.111 to 1.448 V | 10.75 to 11.01 mV | +4.0 mV |

The ranges and steps come from `signoff sim signoff/column.toml dac` at each corner, before on the lv follower and now on spice/trim_dac.spice. The level changes compare every code's operating point on the two netlists.

## Node ranges

benches/dac.sp watches the 76 nodes that touch an lv device through idle, the boost edges, code changes and the pixels' wake at codes 0, 16 and 31. The least margin is 61 mV at tt, 55 mV at slow and 51 mV at fast, all on the code complements, whose inverters swing 30 to 50 mV past the rails on the 3 ns code edges. Over the tree, the taps, select and the bias legs the highest node was 0.88 V at fast (tap 31) and 0.78 V at slow, from a run of the same deck that watched only those nodes.
