# ThickGateOx between the top rows

The vddh well's ThickGateOx and the footer's ThickGateOx came within 0.28 um of each other. TGO.e asks that ThickGateOx shapes closer than 0.86 um be merged, so the footer's marker is drawn up to the vddh well, and the top rows of the pixel carry one ThickGateOx region from y = 11.59 um to the edge. Thin-oxide devices (the latch and the clear stack) keep 0.27 um of diffusion spacing and 0.34 um of gate spacing to that region (TGO.b and TGO.d).
