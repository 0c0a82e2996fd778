# Trim DAC: rail window over corners

The rail is driven by an hv PMOS source follower (xfollow, w = 9.99 um, l = 0.45 um, m = 79) from a tap of the rhigh string, with its drain at vss and its well at vddh (spice/trim_dac.spice). Its offset is about 0.81 V at tt, so the taps sit at 0.24 to 0.67 V. With the well at vddh the body effect grows with vddh - vrail, which rises from slow to fast and offsets most of the follower's drift over the corners. Half of the bottom resistor is rppd (xbottom_rppd), which drifts a third as much as rhigh and tilts the taps against what remains. The follower's gain is 0.724, so a tap step of 13.9 mV gives a rail step of 10.1 mV.

| Corner | Rail range | Steps |
|---|---|---|
| tt | 1.107 to 1.420 V | 9.96 to 10.20 mV |
| slow | 1.102 to 1.384 V | 8.98 to 9.20 mV |
| fast | 1.111 to 1.448 V | 10.75 to 11.01 mV |

The figures are from `signoff sim signoff/column.toml dac` at each corner, recorded in the note "Trim DAC: thin-oxide devices within their supply". The DAC bench still reports the rail's margin to the window vdd - 0.16 V to vdd + 0.15 V (range_low_mv, range_high_mv).

## Failure on the lv follower

The earlier rail follower was an lv PMOS with a diode-connected lv PMOS at the top of the string, and its rail window did not cover vdd - 0.16 V to vdd + 0.15 V at the slow and fast corners. With boost on, code 16 sat 98 mV above vdd at slow and 116 mV below vdd at fast, while the 31 steps spanned 280 mV and 345 mV there. Code 0 at slow and code 31 at fast therefore missed the window by about 114 mV and 99 mV.

Two effects added in the same direction. The tap was a fixed fraction of vdd (0.70 at code 16), so vrail - vdd moved by 0.3 times any change in vdd. The follower's source-gate offset (0.36 V at tt) rose by about 60 mV at ss and 0 C and fell by about 80 mV at ff and 70 C. The low vdd of the slow corner and the cold, slow devices both lifted the rail, and the fast corner lowered it for both reasons.

The lv follower had been chosen over an hv one, because the hv follower's estimated shift of code 16 was about 150 mV at slow and 175 mV at fast. The diode at the top of the string cancelled most of the lv follower's offset. An operating-point estimate with ideal resistors put code 0 and code 31 at vdd - 105 mV and vdd + 141 mV at slow, and at vdd - 214 mV and vdd + 163 mV at fast.

## Replacement

The lv follower's source and well sat on vrail, above the thin-oxide limit of vdd + 0.1 V, so it was replaced by the hv follower above. Its well at vddh, rather than on its source, is what keeps the rail's drift over the corners near the lv follower's.
