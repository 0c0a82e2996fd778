# Shared lines on the pixel edges

Every net that the four pixels of the tile share has a full-height Metal3 line and a full-width Metal4 line, joined by one Via3 where they cross, so the mirrored copies connect without wiring in the tile cell. Metal3 in the right half could not hold all of them next to the storage node and the latch, so clr, wr and eval run on Metal5 lines in the 1.3 um strip left of the photodiode and meet their Metal4 lines through Via4.

| Net | Vertical line | Horizontal line (y) |
|---|---|---|
| cmp_en, cmp_en_n, vrail | Metal3 at x = 0.30, 0.71, 1.12 | 13.47, 14.78, 15.19 |
| clr, wr, eval | Metal5 at x = 0.30, 0.71, 1.12 | 8.82, 9.23, 10.60 |
| srst_n, vddh, sh_n | Metal3 at x = 9.06, 9.47, 11.645 | 11.01, 12.65, 11.42 |
| grst_n, vdd, crst_n, arm_n | Metal3 at x = 13.285, 13.70, 14.115, 14.53 | 11.83, 13.06, 12.24, 13.88 |
| col | Metal3 at x = 15.35 | none |
| rs | none | 0.90 |
| vss | Metal1 rails on the left and bottom edges, Metal5 plate | Metal1 rails |

The lines are drawn as boxes that stop at the pixel edge. Drawn as wires they ran 0.1 um past it, which grew the pixel's extent to 16.2 um and its area figure to 262 um2. A pad next to the edge must also keep 0.105 um from it, because the mirrored neighbour puts its own pad at the same distance on the other side. The clr Via2 at x = 15.76 first had its Metal2 pad turned along x, which left 0.19 um to the neighbour's pad and failed M2.b only in the tile.

## Coupling to the high-impedance nodes

The Metal4 rows switch through the frame, and the first layout ran three sensitive nets along them at minimum space. The extraction (`python3 layout/couplings.py` on build/extracted/pixel.spice) found 2.5 fF from wr to qb, 2.7 fF from clr to pdx and 2.1 fF from arm_n and cmp_en_n to pd. A wr edge of 1.95 V would then lift the thin-oxide latch node about 0.5 V past its supply, and every check of cmp_en_n would move pd by several millivolts. These nets are now kept out of the row band:

| Net | Route | Shield |
|---|---|---|
| pdx | Metal4 at y = 8.00, one track below the rows | vss Metal4 at y = 8.41, tied to the plate by three Via4 |
| qb | Metal3 riser at x = 12.465, Metal2, Metal1 and Metal3 at y = 13.06 under the vdd row | vdd Metal3 at x = 12.055 and 12.875 beside the riser, vss around the Metal1 crossing of pd |
| pd | Metal3 at x = 8.16 up to y = 15.7, then Metal1 along the top edge to the reset strip | vss Metal3 at x = 8.61 against srst_n |
| cs | Metal3 at x = 10.40, as before | vss Metal3 at x = 10.95 against sh_n, on the latch's vss stack |

Couplings to signal nets in the extracted pixel (fF), before and after:

| Pair | Before | After |
|---|---|---|
| qb to wr | 2.52 | 0.03 |
| qb to eval | 0.73 | 0.05 |
| pdx to clr | 2.69 | 0.03 |
| pd to arm_n | 1.21 | 0.02 |
| pd to cmp_en_n | 0.88 | 0.02 |
| pd to srst_n | 0.47 | 0.19 |
| pd to grst_n | 0.43 | 0.08 |
| cs to sh_n | 0.53 | 0.30 |

What remains on pd is mostly inside the devices that touch it. cmp_rail (0.27 fF) comes from the comparator input, whose gate and contacts sit 0.15 um apart. The rest of cs to sh_n is the shutter's own 2 um gate beside the cs contact, Of the other lines that switch while cs holds a value, clrm (0.20 fF) runs on Metal2 under the cs line from y = 4.5 to 9.1 um, and clr, eval and wr add 0.14, 0.13 and 0.08 fF. Note that pd's run along the top edge is kept on Metal1, because on Metal2 it passed closer to the full-height Metal3 lines and raised pd to qb and cs.

A latch clear lifted pd by about 8 mV, because qb rises by 1.2 V and carried 0.255 fF of wiring to pd (about 37 fF in all). Magic's sidewall term falls only as 1/d out to 8 um, so most of it came from qb's Metal2 crossing at y = 13.06 um, which ran 1 um above pd's Metal2 to the input gate and under pd's Metal3 riser. qb now crosses the riser on Metal1 from x = 6.6 to 9.4 um. A vss Metal2 plate over that crossing, a vss Metal1 line above it at y = 13.45 um and vss Metal2 and Metal3 lines at y = 12.55 um between the two runs are tied to the vss Metal3 at x = 8.61 um. This took pd to qb from 0.255 to 0.060 fF and added about 0.6 fF to vss on pd and 0.9 fF on qb. Of the rest, 0.032 fF is the reset device's own qb gate and contact beside pd's drain and the Metal1 along the top edge, which no shield can reach without moving that strip. Probing was done by cutting one via at a time and extracting the flattened cell with Magic, which reports the cut-off piece as a node of its own.

The replica's clrm left its supply range by 108 mV at tt, because cs swings to vddh at every search step and held 0.20 fF of wiring to clrm. Probing showed that about half of it was not the Metal2 run under the cs line. The follower gate and the clrmc gate both had full-width poly ends 0.19 um apart, and cs's Metal2 to the flag write ran parallel to clrm's Metal2 at the clrmc contact. Both gates now carry only a contact-wide head beyond their 0.18 um end caps, and a vss Metal2 line at y = 3.97 um on clrmc's own vss contacts lies between the two Metal2 runs. This took clrm to cs from 0.202 to 0.155 fF and clrm to out1 from 0.197 to 0.180 fF, with q and clr unchanged. Moving clrm's run to x = 10.82 um under a vss Metal3 line left 0.14 to 0.19 fF to cs, because Magic's coupling falls only slowly across the 0.2 um gap to the cs line, and it raised clrm to q to 0.165 fF and clrm to pdx to 0.19 fF, so the run stays under cs for now.
