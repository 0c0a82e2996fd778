# Column benches on the real blocks

The settle bench drove vrail from an ideal source and loaded col with a guessed 0.3 pF besides the
sixteen pixels it instantiates, which counted their capacitance twice. The column_power and
column_blocks benches read two stand-in followers (0.6/0.45 hv NMOS devices, not the pixel's
1.36/1 follower and 3.71/0.45 row switch) whose gates were ideal sources, and column_blocks had no
rail at all.

All three now build the column as spice/column.spice does. Sixteen real pixels sit on col (in
settle, pixel_tile's first column and fourteen pixels), the replica sits on col_rep with its force
switch open and vref through 10 kohm, and trim_dac at code 16 drives vrail and cmp_en_n. The wire
loads are the column's estimates (col and vrail 50 fF, col_rep 10 fF, cmp_en_n 50 fF), vout carries
50 fF of next stage, and every control reaches the slice through the line subcircuit (2 kohm with
80 fF on array lines and 10 fF on row lines). The stored levels are set with `.ic` on Cs, and the
flags in settle and column_blocks are written by the pixels' own srst_n and wr with clr.

column_power keeps its check with real comparators. The odd rows are lit with 0.5 nA so that half
the column lies below the trip, and the bench stops unless eval has cleared the latch of a dark
pixel and kept the latch of a lit one. The pixels' vddh pin is the follower probe, which carries the
load leg's current during the rows and the pixels' own leakage of a few picoamperes.

| Bench, corner | Figure | Before | After |
| --- | --- | --- | --- |
| settle, slow | error_mv | 0.081 | 0.0806 |
| settle, tt | error_mv | 0.0878 | 0.0877 |
| column_power, tt | column_uw | 9.197 | 9.177 |
| column_blocks, tt, slow and fast | flag_ok | 1 | 1 |
| column_blocks, tt | mantissa_error_mv | 0.0233 | 0.0014 |
| column_blocks, tt | dark level on vout (V) | 0.750 | 0.725 |
