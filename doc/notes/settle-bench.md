# Column settling bench

benches/settle.sp holds the specification's settling row (settle.error_mv, at most 2 mV at the slow corner). The line col carries pixel_tile's column 0 (rows 0 and 1) and fourteen more pixels on rows 2 to 15, with 0.3 pF of wire, the column load and the sample-and-hold. The tile's second column has its own load leg and wire but is not sampled. The replica line holds one idle pixel.

Each Cs starts from `.ic`, with dark and bright mantissas at 0.74 vddh + 0.26 vdd and 0.74 vddh. The flag levels are then written by the pixel's own controls, srst_n for a kept flag in every pixel and wr with clr for a reset flag. Six reads of 40 us follow one another, each with rs, ld and smp on from row select.

| Read | Row | Level | Step from the previous read |
| --- | --- | --- | --- |
| 0 | 0 | dark | from the initial line |
| 1 | 1 | bright | down |
| 2 | 0 | dark | up |
| 3 | 1 | kept flag | up |
| 4 | 0 | reset flag | down |
| 5 | 1 | kept flag | up |

error_mv is the largest difference between vout 4 us after row select and vout at the end of the same read. flag_ok checks the three flag reads at 0.9 us.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| error_mv | 0.04 | 0.04 | 1.85 |
| dark on vout (V) | 0.725 | 0.549 | 0.905 |
| bright on vout (V) | 0.494 | 0.343 | 0.649 |
| kept flag on vout (V) | 0.826 | 0.641 | 1.012 |
| flag_ok | 1 | 1 | 1 |

The fast figure is droop of the kept flag, not settling (see the note "Settle bench operating point"). A run takes one to two minutes at the slow corner.
