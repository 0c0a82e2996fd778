# Logic bench around the column model

The logic bench closes the loop between column_control and the real-number column model in Icarus. column_control's out_vec drives the model's ctl port, and the model's flag returns to in_vec[0] through a flip-flop on the falling clock edge, as in the column decks. Every flag that the logic decides on therefore comes from the model's pixels and replica. The clock runs at 1 MHz with TINT = 256 and MROW = 5. The bench is tests/logic/tb_logic.sv, the reset test is tests/logic/tb_reset.sv, and benches/logic.py builds both from rtl/*.sv and rtl/model/column_model.sv, runs them and prints the figures of the rows logic_bench and logic_reset (`make logic`, or the bench `logic` of signoff/column.toml).

## Checks

The expected values are computed in the bench from the parameters that it passes to the model as plusargs (cpd, vdd, trip_at_code0, trip_per_code, trip_offset_rep and trip_offset0 to trip_offset15) and from the photocurrents that it writes into i_pd. The forced level of the replica is the model's vref, so it is read from pd_rep at the first decision of the search.

| Check | Expected value |
| --- | --- |
| search result | the largest code whose replica trip lies below the forced level, and the case's intended code |
| search length | trim_done rises at cycle 37, after 5 decisions |
| code after trim | unchanged through every frame |
| trips | the model's trip of each pixel equals trip_at_code0 + trip_per_code * code + its offset |
| first release | grst_n rises at cycle 43 |
| windows | TINT, TINT/2, TINT/4 and TINT/8 cycles from the grst_n and the three crst_n releases to the rise of sh_n, in every frame |
| readout | no mantissa readout in the first frame, then 16 rows in order in every frame |
| exponents | exp_out of each row at mvalid equals the reference exponent of the previous frame |
| out_vec | never x or z at 0.1 us after a rising edge |

The reference exponent follows the sequence of the logic's note. pd falls from vdd by i_pd/cpd, and a pixel whose latch is still set is reset at check k when pd lies below its trip at the eval of that check (offset R_k - 3 from the release edge G). Integration starts again at the release R_k, and the exponent is the last check at which the pixel reset.

## Light levels

The light of pixel k in frame f puts it at EXP (k + f + case) mod 4. Its place in that exponent's range is ((k >> 2) + f) mod 4, so every frame holds all sixteen pairs of exponent and place.

| Place | EXP 0 | EXP 1 and 2 | EXP 3 |
| --- | --- | --- | --- |
| 0 | middle of the range, seeded | middle of the range, seeded | middle of the range, seeded |
| 1 | dark (0 A) | just above the lower boundary | just above the boundary of check 3 |
| 2 | just below the boundary of check 1 | just below the upper boundary | 0.97 of the current that brings pd to 0 V within TINT/8 |
| 3 | middle of the range, seeded | middle of the range, seeded | 4 times that current, saturated |

An end of a range lies two cycles of integration inside its boundary. That is 1.6, 3.3 and 6.9 % of the boundary current at checks 1, 2 and 3, so a model that decides anywhere in the eval cycle, or starts integrating at the fall of crst_n, gives the same exponent. The bench checks that its reference gives the intended exponent for every light, so a case can not drift out of its range.

## Cases

Every case runs four lit frames and reads them out. Each pixel's trip offset is drawn from a normal distribution of 7 mV sigma with the case's seed, rounded to 0.1 mV. The replica is forced to 0.6 V (vdd/2), and a model may lift it by a few mV at the force switch's release. In every case but the two ends, the replica's trip at the intended code lies 1.5 mV below 0.6 V, and its trip at the next code lies above 0.605 V, so the case lands on the same code for a lift of 0 to 5 mV.

| Case | Code | trip_at_code0 (V) | trip_per_code (mV) | trip_offset_rep (mV) | cpd (fF) | Seed |
| --- | --- | --- | --- | --- | --- | --- |
| code_0 | 0 | 0.45 | 10.1 | 200 | 30 | 1 |
| code_1 | 1 | 0.55 | 10.1 | 38.4 | 30 | 2 |
| code_10 | 10 | 0.50 | 8 | 18.5 | 35 | 3 |
| code_15 | 15 | 0.45 | 10.1 | -3 | 30 | 4 |
| code_16 | 16 | 0.45 | 10.1 | -13.1 | 30 | 5 |
| code_21 | 21 | 0.40 | 10.1 | -13.6 | 35 | 6 |
| code_30 | 30 | 0.30 | 10.1 | -4.5 | 30 | 7 |
| code_31 | 31 | 0.25 | 10.1 | 0 | 30 | 8 |

## Reset test

tb_reset.sv runs column_control alone. clk, rst_n and flag start unknown, rst_n falls before any clock edge, and reset is held for three cycles. The logic then runs through trim and two frames with a flag drawn from a fixed seed at every falling edge, takes a second asynchronous reset between edges in mid-frame, and runs through trim and one more frame. out_vec is sampled 0.1 us after every clock edge and 0.1 us after each reset assertion. unknown_outputs is the number of the 48 bits of out_vec that were x or z in any sample.

## Failure of the bench

benches/logic.py exits non-zero and prints no figure when a source is missing, a build fails, vvp stops or reports an error, a log lacks exactly one line of a figure, or a run makes no checks. tests/test_logic_bench.py covers these cases and a model with its flag stuck at 1, which must give a count of failures and not zero.

## Planted fault

tests/faults/exponent_check_index.patch stores the exponent of a pixel that resets at check 2 or 3 from check_index, the check of the cycle being decoded, in place of sample_check. The two differ only in the cycle after a check's last flag row, so row 15 reads EXP 3 where it reset at check 2. Every case holds pixel 15 at EXP 2 in one of its frames. The fault is the [[fault]] entry exponent_check_index with fails = "spec:logic_bench". The logic bench compiles rtl/ itself, so the entry needs no build.

## Results

The runs below were made on the commit titled "Logic bench cases that hold for a lifted replica", against the minimal event-driven column model of the commit titled "Minimal column model for the logic bench", because the model had not landed.

| Run | Checks | failures | unknown_outputs |
| --- | --- | --- | --- |
| `signoff sim signoff/column.toml logic --corner tt` | 11,176 over 8 cases, 1,746 samples in the reset test | 0 | 0 |
| the same on a copy with tests/faults/exponent_check_index.patch applied | 11,176 | 8, one in each case (pixel 15, EXP 3 against 2) | 0 |

Every case landed on its intended code at cycle 37. The same bench was also run against the column model of the model work before it landed (the version with vref, release_kick and pd_floor), which lifts the replica by 5 mV at the release. It gave the same figures, 0 and 0 on the design and 8 and 0 on the patched copy, with every case on its intended code.

The faults check of signoff was not run, because `--only` takes whole checks and the faults check would also rerun replica_force_held at every corner. The patched copy was run by hand as in the second row.

benches/logic.py was also run on copies of rtl/ with other slips, on the same commit and model.

| Slip | failures | unknown_outputs |
| --- | --- | --- |
| crst_n released one cycle early | 96 | 0 |
| check 1's flag inverted | 256 | 0 |
| the search's decision inverted | 183 | 0 |
| trim_done one cycle late | 8 | 0 |
| eval moved 9 cycles ahead, off cmp_en | 384 | 0 |
| code reset to x0000 | 16 | 1 |
| exponent registers reset to x | 0 | 0 |

The last slip is not seen, because check 1 writes every exponent before the first readout.
