# Pixel n-wells of different nets

The pixel holds four n-well islands: pd (the photodiode's cathode), cmp_rail (the body of xin), vddh (the reset, storage and rail headers) and vdd (the sense pair and the latch pmos). The kit's deck checks NW.b1, which asks for 1.8 um of p-substrate between n-wells of different nets, and NW.c1 and NW.d1, which ask for 0.62 um from a well edge to thick-oxide p+ and n+ diffusion. A first estimate of the pitch, which allowed the 0.62 um well spacing of NW.b, does not hold.

The floorplan puts the pd well in the corner at 0.99 um from the two outer edges, so that a mirrored neighbour's pd well sits 1.98 um away, and puts the vddh and vdd wells on the shared edges, so that neighbours merge them. The 1.8 um gaps between islands are filled by a row of thick-oxide nmos (0.62 + 0.3 + 0.62 um fits) and by the vss substrate ties, so the rule costs little area once it is planned for.
