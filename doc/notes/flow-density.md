# Density rules in the layout check

The flow's `make drc` runs the kit's minimal KLayout deck, and on the first layout it reported 15 violations. All of them were global density rules: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d. These rules bound the density of a whole die, or of any 800 um by 800 um window, after fill. The logic is a block of about 190 um by 190 um, and the flow's metal fill covers Metal1 to TopMetal2 but not Activ or GatPoly, so the block cannot meet them by itself. They belong to the chip's own check.

`flow/run.sh` runs the minimal deck itself with `densityRules=false`, which skips only those rules, and adds its markers to the detailed router's violations and antenna violations. The layout is clean on that deck in about 11 s. The maximal deck with the same setting is also clean, but it takes over three minutes, so the script leaves it out.
