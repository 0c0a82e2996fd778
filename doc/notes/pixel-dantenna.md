# Photodiode junction model

The dantenna model adds its soft-breakdown current only for reverse bias beyond 3nVt (about 78 mV), where the
reverse current of a 25 um2 junction steps from 0.15 pA to 38 pA. A transient in which pd falls through that
point stops with a time step too small, at any area tried down to 0.09 um2, with trap or gear integration.
Bright pixels cross it in every frame.

The photodiode junction is the kit's p+ to n-well diode (dpantenna) of 7 um by 7 um, which is smooth through
zero bias and forward bias. The case is listed as pixel_dantenna on the pending list.
