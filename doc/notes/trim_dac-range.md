# Trim DAC: rail window over corners

The rail window does not cover vdd - 0.16 V to vdd + 0.15 V at the slow and fast corners, and this is not fixed in the block. With boost on, code 16 sits 98 mV above vdd at slow and 116 mV below vdd at fast, while the 31 steps span 280 mV and 345 mV there. Code 0 at slow and code 31 at fast therefore miss the window by about 114 mV and 99 mV.

Two effects add in the same direction. The tap is a fixed fraction of vdd (0.70 at code 16), so vrail - vdd moves by 0.3 times any change in vdd. The follower's source-gate offset (0.36 V at tt) rises by about 60 mV at ss and 0 C and falls by about 80 mV at ff and 70 C. The low vdd of the slow corner and the cold, slow devices both lift the rail, and the fast corner lowers it for both reasons. Even without the offset, a string that tracks vdd spans only about 280 mV at 1.08 V, so 10 mV steps at 1.2 V cannot cover 310 mV at every corner.

An lv follower was chosen over an hv one because its offset is smaller and moves less. With an hv follower the estimated shift of code 16 was about 150 mV at slow and 175 mV at fast. A diode-connected lv PMOS at the top of the string, carrying the string current at about 1/130 of the follower's current density, cancels most of the offset. An operating-point estimate with ideal resistors put code 0 and code 31 at vdd - 105 mV and vdd + 141 mV at slow, and at vdd - 214 mV and vdd + 163 mV at fast. The steps then follow vdd minus the diode voltage and run from about 8 mV at slow to 12 mV at fast. With the diode, meeting the window at slow as well would need steps of about 12.5 mV at tt. Without it, only a sixth code bit covers the shift at 10 mV steps.
