# Trim DAC: boosted bias for the load droop

A boosted bias of 55 uA cannot hold the rail within 2 mV when the 3.4 uA load is applied. The rail falls by roughly the load current over the follower's gm, and gm/ID of the lv PMOS peaks near 30 at 27 C and falls at 70 C (the hv PMOS peaks near 25). At 55 uA and gm/ID 25 the droop is 2.5 mV.

The boosted bias is therefore set from the droop budget, 3.4 uA / (25 x 1.6 mV), which gives 85 uA. The droop is 1.67 mV at tt, 1.84 mV at slow and 1.61 mV at fast, and the boosted power is 172 uW at tt.
