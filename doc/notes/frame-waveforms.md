# Frame waveforms at the three corners

The waveforms of the dark and lit frames of the clean-clone run of the commit titled "Logic bench cases
that hold for a lifted replica" (tt and fast) and of one `signoff sim` frame run at slow on the commit titled
"Slow corner: Sparse pivot threshold 1e-22, storage reset held in reset, xtrtol in the cosim benches" were
read at pixel 0 (brightest, EXP 3), pixel 7 (EXP 0, the lowest level at the transfer) and pixel 15 (dimmest).
Levels are taken 6 us before each check's conditional reset, just before it and 0.5 us after its release,
and around the one-cycle shutter at 300.5 to 301.5 us.

| Figure | tt | slow | fast |
|---|---|---|---|
| rail during the checks' evaluation (V) | 1.305 | 1.285 | 1.278 |
| rail overshoot at the boost edge, above that level (mV) | 26 | 36 | 53 |
| rail parked between checks (V) | vdd | vdd | vdd |
| dark pd after reset, and its rise at check 1 (V, mV) | 1.208, +6 | 1.086, +4 | 1.330, +10 |
| dark pixel's pdx during a check, largest (mV) | 43 | 45 | 37 |
| pixel 0's pd before check 1 (V) | -0.50 | -0.57 | -0.40 |
| pixel 0's pdx while it is reset (V) | 1.285 | 1.273 | 1.244 |
| pixel 7's pd at check 1, 2 and 3 (V) | 0.694, 0.445, 0.324 | 0.570, 0.323, 0.204 | 0.820, 0.571, 0.451 |
| Cs waiting at the flag level (V) | 1.816 | 1.662 | 1.972 |
| dark Cs after the transfer (V) | 1.652 | 1.516 | 1.787 |
| pixel 7's Cs after the transfer (V) | 1.364 | 1.246 | 1.479 |

Every armed pixel below the trip at a check keeps its latch set (q at vdd) and its pd returns to vdd less the
reset device's kick, and every pixel above it clears its latch, so its pd holds through the conditional
reset within a few mV. A pixel that passed a check stays exempt for the rest of the frame, which is why
pixel 7 is kept at check 2 with pd at 0.445 V (tt), below the trip. pdx follows the rail only in the pixels
being reset. The brightest pixel's photodiode is forward biased before each check (pd near -0.5 V), which
the saturation figure allows because it is judged in the final window. The dark pd rises 4 to 10 mV at
check 1 and keeps it, common to the dark and lit frames, so dark subtraction removes it.

The dark and lit frames of the clean-clone run of the commit titled "Datasheet and README: per-pixel dark
subtraction, and the trim holds where it ran" were read at tt, slow and fast at pixels 0, 7 and 15, 3 us
before, and 0.5 and 3 us after, the fall of each check's conditional reset and of the shutter. The rail
during evaluation (1.305, 1.286 and 1.277 V), pixel 0's pd before check 1, Cs waiting at the flag level and
both Cs levels after the transfer agree with the table within 3 mV. No lv node went more than 0.1 V outside
vss and vdd. The lowest levels were -89.4, -95.8 and -47.7 mV, and the highest 37.3, 56.0 and 40.4 mV above vdd
(tt, slow, fast).
