# Cs inset from the shared edges

Cs is a 7.47 um cap_cmim whose top plate is covered by TopMetal1 at 0.045 um, and its bottom plate is Metal5 at 0.6 um (MIM.c). Mirroring puts two pixels' TopMetal1 plates face to face across a shared edge, and TM1.b asks for 1.64 um between them because each holds its own cs. The MIM must therefore stay at least 0.865 um inside every edge of the pixel, and in the pixel it spans 7.665 to 15.135 um in x and y.

The Metal5 bottom plates are vss in every pixel, so they may run to the edge and merge with the neighbour's. The TopVia1 that takes cs down to the devices sits on a Metal5 island below the bottom plate, outside it by at least 0.25 um, and its TopMetal1 tab must also keep 1.64 um from the neighbour's.
