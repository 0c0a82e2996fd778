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
