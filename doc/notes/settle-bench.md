# Column settling bench

benches/settle.sp holds the specification's settling row (settle.error_mv, at most 2 mV at the slow corner). The column is built as spice/column.spice builds it. The line col carries pixel_tile's first column (rows 0 and 1), fourteen more pixels on rows 2 to 15, the column_load and the sample_hold. The replica sits idle on col_rep with its force switch open and vref (vdd/2) through 10 kohm, and trim_dac at code 16 drives vrail and cmp_en_n. The tile's second column has its own load leg and 50 fF of wire but is not sampled.

| Node | Load |
| --- | --- |
| col, vrail, cmp_en_n | 50 fF of wire each |
| col_rep | 10 fF of wire |
| vout | 50 fF of next stage |
| flag | 5 fF |
| array controls | 2 kohm driver with 80 fF |
| row selects and code lines | 2 kohm driver with 10 fF |

Each Cs starts from `.ic`, with dark and bright mantissas at 0.74 vddh + 0.26 vdd and 0.74 vddh, placed so that row 0 holds a dark level and row 1 a bright one. grst_n stays low, so every pd sits at vdd, and arm_n is held low for the first 0.5 us so that every latch starts in its reset state (see the note "Settle bench operating point"). The flag levels are written later by the pixels' own controls, srst_n for a kept flag and wr with clr for a reset flag, in every pixel at once. Six reads of 40 us follow one another, each with rs, ld and smp on.

| Read | Start (us) | Row | Level | Step from the previous read |
| --- | --- | --- | --- | --- |
| 0 | 1 | 0 | dark | from the initial line |
| 1 | 43 | 1 | bright | down |
| 2 | 85 | 0 | dark | up |
| 3 | 127 | 1 | kept flag | up |
| 4 | 169 | 0 | reset flag | down |
| 5 | 211 | 1 | kept flag | up |

error_mv is the largest difference between vout 4 us after row select and vout 0.1 us before the end of the same read. flag_ok checks the flags of reads 3 to 5 at 0.9 us against vdd/2. The bench also prints vout at the end of the dark, bright, kept and reset reads (dark_v, bright_v, kept_v and reset_v).

## Results

The figures are those of the bench on the real blocks (see the note "Column benches on the real blocks").

| Corner | error_mv |
| --- | --- |
| slow | 0.0806 |
| tt | 0.0877 |

Until the change to the real blocks, the bench drove vrail from an ideal source and loaded col with 0.3 pF of wire besides its sixteen pixels, which counted their capacitance twice. With the first-cut pixel that bench read 0.04 mV at tt and slow and 1.85 mV at fast. The fast figure was droop of the kept flag, not settling, and the row is judged at the slow corner only.
