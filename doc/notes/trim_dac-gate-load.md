# Trim DAC: droop and settling of the hv follower

A first hv follower of 400 um width drooped 1.76 mV at tt and 1.96 mV at slow, in operating points with 3.4 uA drawn from vrail, too close to the 2 mV row. At 85 uA it works at gm/ID 16, and the thick oxide needs about 800 um at l = 0.45 um to reach gm/ID 19.5. With its well at vddh the rail sees gm + gmb, about 1.37 gm, so 789 um gives 1.50 mV at tt, 1.70 mV at slow and 1.42 mV at fast with 3.4 uA of check current.

The gate of that follower settles more slowly. The gate-to-well capacitance no longer moves with the rail, so the tap drives it through the string's resistance of about 0.3 Mohm at mid-string. For the 31-code jumps of benches/dac.sp the rail settled within 2 mV in 1.20 us at tt, 1.84 us at slow and 0.85 us at fast (0.45, 0.61 and 0.31 us with the lv follower). For jumps of 4 to 16 codes with the boost on, the search's kind of step, it took 0.67 to 1.04 us at tt and 0.86 to 1.47 us at slow, from a deck of the block alone on the same netlist.

A follower of 400 um with 1.5 times the boost current settled in 0.68 us at tt and 1.11 us at slow with a droop of 1.34 mV. It was not kept, because it needs 20 more units on the shared nbias and raises the boosted power from 171 to 260 uW at tt.
