# Via pads and the metal area rules

A via stack that passes through a metal level leaves a pad of 0.2 by 0.29 um there, which is 0.058 um2 against the 0.144 um2 of M2.d to M4.d. The same holds for a single-contact Metal1 pad with a Via1 on it, at about 0.07 um2 against the 0.09 um2 of M1.d. The generator therefore draws every pass-through pad of a stack 0.73 um long (0.146 um2) and every Metal1 landing pad 0.43 um long, with the long side turned away from the nearest wire of another net. Where two vias share a pad (the latch's vdd drops to Metal3), a small Metal2 patch of 0.46 by 0.32 um brings the area up.
