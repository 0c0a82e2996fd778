# Trim DAC: rail park at crossed supplies

The park switch (xpark) holds vrail at vdd while the DAC sleeps. It is an hv PMOS from vdd to the rail with its gate on boost and its well at vddh, because the rail runs up to about 0.25 V above vdd while awake and would forward-bias a drain junction in a well at vdd. Its source therefore sits vddh - vdd below its well, and the body effect is largest where the gate drive is smallest, at vdd 1.08 V with vddh 1.95 V.

## Failure at vdd 1.08 V with vddh 1.95 V

With a 1 um park the search deck of the trim bench stopped at its operating point with a time step too small, reported at the photodiode of the first pixel (xpix0.xdpd). Gmin stepping, source stepping and the transient operating point all failed. Note that gmin and source stepping fail on this deck at every corner and supply, so its operating point always comes from the transient operating point. At that pair the 1 um park measured about 76 kohm at tt (28 kohm at vdd 1.2 V with vddh 1.8 V), and it is all that holds the sleeping rail at vdd against the subthreshold leakage of the follower (786 um wide, its gate also at vdd) and of the source (494 um).

The operating point of the search deck at that pair (tt, gmin 1e-15 as in the bench) was tried with the DAC changed one part at a time:

| DAC | Operating point |
|---|---|
| 1 um park, as built | fails |
| 1 um park, gmin 1e-12 | converges |
| no park | converges, but the rail floats to 0.83 V |
| 1 um park with its well at vdd | converges, rail at vdd |
| 4 um park | converges, rail at vdd |

## Fix

The park is 4 um wide, about 19 kohm at the crossed pair, so it holds the rail there more firmly than the 1 um park did at tt. Its well stays at vddh. The park conducts only during the wake cycle, three times a frame, so its width costs no measurable power (column_power 3.45 uW at tt, as before). The trim bench at vdd 1.08 V with vddh 1.95 V now trims to code 5 with a residual of 1.23 mV.
