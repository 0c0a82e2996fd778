# Real-number column model

rtl/model/column_model.sv models the column slice in real numbers, driven by the control vector of
column_control (`ctl`, the out_vec bit map of rtl/column_logic.sv) and returning the sample-and-hold's
`flag`. It holds no clock of its own. Its state changes at every change of `ctl` and of a photocurrent, and
between those events each photodiode integrates its current in closed form.

## Equations

Every pixel k holds its integrating node pd, its storage node cs and its decision latch q (set calls for
reset). The replica is a pixel without light whose pd can be forced to vref.

| Event | Model |
|---|---|
| integration | pd falls by (i_pd - i_leak_pd) t / Cpd, and by (i_pd - i_leak_pd + i_leak_cs) t / (Cpd + Cs) while the shutter is open, never below pd_floor |
| integration, cs not held by srst_n or wr | cs falls by i_leak_cs t / Cs |
| grst_n low, or crst_n low with q set | pd = vdd |
| arm_n low | q set |
| eval with cmp_en | q cleared where pd > trip |
| eval with clr | q cleared in every pixel |
| srst_n low | cs = vddh |
| wr with q set, or wr with clr | cs = 0 |
| sh_n falls | cs = cs + gain_transfer (pd - cs), and pd = cs |
| frc high, then its release | pd_rep = vref, then vref + release_kick |
| grst_rep_n low | pd_rep = vdd |
| smp with a row selected | vout = readout_gain cs + readout_offset, held otherwise and kept within 0 V to vdd |
| flag_en | flag = 1 where vout > slicer_trip, 0 without flag_en |

The trip of pixel k is trip_at_code0 + trip_per_code code + trip_offset_k, the replica's takes
trip_offset_rep, and the rail is rail_at_code0 + rail_per_code code while boost is asserted and vdd
otherwise. A row is selected by rs with ld and sel low, and the replica by rs_rep with ld_rep and sel high.
If two rows are selected at once, the higher cs drives the line, as the stronger follower would.
The leakage currents are constant at every level of pd and cs, and the replica holds none.

The readout reconstructs a pixel as Man X^EXP with X = 2, where Man is the dark row's vout minus the
pixel's vout. Full scale is the value of a pixel that discharges pd from vdd to 0 V in the last window of
EXP 3, 8 readout_gain gain_transfer vdd.

## Parameters

Each parameter is a real variable with the value extracted at tt as its default, and a plusarg of the
same name overrides it (`+cpd=35.3e-15`). Cs is the exception, because `cs` names the storage nodes: its
variable is `cs_cap` and its plusarg `+cs`. `+ipd<k>`, `+trip_offset<k>` and `+trip_offset_rep` set a
pixel's photocurrent and the trip offsets of a mismatch sample.

| Parameter | Default (tt) | Extraction in the model bench |
|---|---|---|
| cpd | 35.3 fF | transfer run: drop of pd of three lit pixels against the dark pixel, against their charge, slope through the origin |
| gain_transfer | 0.277 | Cpd times the slope of the Cs drop against charge in the same run |
| cs | 92.2 fF | Cpd (1 - gain_transfer) / gain_transfer |
| readout_gain, readout_offset | 0.809, -0.599 V | line through the held vout of the four rows against their cs |
| trip_at_code0, trip_per_code | 0.447 V, 10.0 mV | replica trip at codes 8 and 24, bisected with the trim bench's trip deck, as pd held after the release |
| rail_at_code0, rail_per_code | 1.139 V, 10.06 mV | vrail during eval in the same runs |
| release_kick | 4.4 mV | pd held after the release minus the forced level, at the trip |
| slicer_trip | 0.39 V | design value of spice/sample_hold.spice at tt, not extracted |
| pd_floor | -0.5 V | level of the forward-biased photodiode in the frame's waveforms at tt, not extracted |
| i_leak_pd, i_leak_cs | 0 | not extracted, because the model bench runs no leakage case (model-leakage takes them from the leakage bench) |
| vdd, vddh, vref | corner | the corner's supplies, vref = vdd/2 |

The photodiode's capacitance falls with its reverse bias. At tt the pd drop per charge of the three lit
pixels of the transfer run (9, 18 and 27 fC) gives 34.4, 34.9 and 35.5 fF, while the held vout moves
6.367, 6.367 and 6.363 mV per fC, because the charge shared with Cs is conserved. The transfer gain is
therefore fitted against charge and not as the ratio of the Cs and pd drops, so that the model's mantissa
lies on the transistors' line. The share ratio is printed for comparison (0.2767 against the gain's 0.2769
at tt).

## Model bench

benches/model.py is the command bench `model` of signoff/column.toml. At the corner that signoff gives, it
runs, one ngspice process at a time:

1. The transfer run: four pixels, column_load and sample_hold, driven by pwl sources through the lines'
   2 kohm and their capacitance. The latches are set and cleared and Cs cleared while grst_n holds pd, then
   the pixels integrate 0, 0.25, 0.5 and 0.75 vdd worth of charge at the design's 30 fF for 20 us, the light
   stops, srst_n and sh_n follow as before the frame's transfer, and each row is read for 5 us with 4 us of
   sampling, as a mantissa read.
2. The trip runs: the trim bench's trip deck (replica, trim_dac and column_load), bisected in 7 steps over
   0.3 vdd to 0.75 vdd at codes 8 and 24 in one ngspice process. The bisection's levels and decisions are
   replayed through the tested bisection in benches/model_post.py, which must reach the same levels.
3. The reference frame: the column cut to five pixels with the replica and every column block, the logic in
   d_cosim (build/rtl/column_control_model, TINT = 184, MROW = 5), from the trim through one frame to the
   mantissa reads of rows 0 to 4. Rows 0 to 3 are lit and row 4 is dark.
4. The model frame: build/rtl/column_model_frame, column_control and the model in Icarus with the same TINT,
   the extracted parameters and the same photocurrents, flag sampled at the falling clock edge as the decks
   sample it.

It prints `error_pct_fs`, the largest difference between the model's and the transistors' Man 2^EXP over
the four lit pixels, in percent of full scale. It fails when a reference pixel shares an exponent with
another. The extracted parameters are left in model_parameters.txt in the run folder for the long records.

The photocurrents discharge pd by 0.4, 1.15, 2.8 and 5.6 vdd over TINT at the extracted Cpd, one to each
exponent. An EXP 1 pixel must fall below the trip within TINT/2 and then stay above it for the 3 TINT/8 up
to check 3, so it can keep at most 0.07 vdd from the trip at both checks. The others keep 0.1 vdd or more.

The brief of a TINT of 32 or 64 us can not be met with this logic. Each check reads sixteen flag rows and
clears Cs before the next check, so the sequencer needs TINT/8 > 22 cycles, and 184 is the shortest TINT it
takes.

## Long records

`make model-transfer`, `make model-trim` and `make model-leakage` run benches/model_records.py on the
parameters of one model bench run (`MODEL_RUN`, by default build/signoff/column/spec/model/tt). They use
the model alone and are outside CI.

- model-transfer: 64 currents log-spaced from 2 Imax down by 256, with Imax bringing pd to 0.1 vdd at TINT
  with EXP 3, in frames of fifteen lit rows and a dark row at real timing (TINT = 33 ms, MROW = 10,
  build/rtl/column_model_frame_real). It prints each current's exponent, value and lowest pd in its last
  window, the largest deviation from a line over Imax/64 to Imax (after dark subtraction, excluding
  saturated pixels), the saturated pixels inside that range and the lowest saturating current.
- model-trim: 200 mismatch samples (seed 20261221) of the pixels' and the replica's trip offsets, each drawn
  at the pixel-to-replica sigma over the square root of 2 (12 mV by default, the specification's limit),
  through the search alone. It prints the replica's residual, the array pixels' trip error and the codes
  that end at 0 or 31.

- model-leakage: the leakage record below.

Both model-transfer and model-trim run with zero leakage, and the model holds no kick of a switch other
than the replica's release and no noise, so these two records show the algorithm and the fitted blocks.

## Runs

Each run below is `signoff sim signoff/column.toml model --corner CORNER --out build/helper-model/RUN` on
the extracted pixel with the schematic column blocks, one at a time on a machine shared with other jobs.
Minutes are the bench's own wall time as it printed it, or the whole command's where the bench stopped early.

| Run | Corner | error_pct_fs | Exponents | Trim code (transistors, model) | Minutes (extraction, frame) |
|---|---|---|---|---|---|
| tt1 | tt | 0.0373 % | 0, 1, 2, 3 | 16, 15 | 2.06, 4.45 |
| tt2 | tt | no value | | | 5.6 in all |
| tt3 | tt | no value | | | 1.2 in all |
| tt4 | tt | 0.0706 % | 0, 1, 2, 3 | 16, 15 | 1.02, 2.53 |
| slow1 | slow | 0.0959 % | 0, 1, 2, 3 | 17, 17 | 1.05, 2.35 |
| fast1 | fast | 0.1569 % | 0, 1, 2, 3 | 11, 12 | 1.13, 2.35 |

tt1 ran the first photocurrents (model-exp1-margin note), took the transfer gain as the ratio of the Cs and
pd drops and ran each trip step as its own ngspice process. tt2 gave no value because the model's frame
image was rebuilt while the run was in progress, and the bench's parser, loaded before, did not know its new
lines. tt3 gave no value because the trip loop altered the trip deck's vref node instead of its source, so
every step saw the same level, and the bisection's replay stopped the bench. tt4 is the bench as it
stands, and slow1 and fast1 ran it unchanged.

At every corner the worst pixel is the EXP 3 one, whose value differs by 0.10 % (tt), 0.14 % (slow) and
0.23 % (fast) of its own, the model reading high at tt and slow and low at fast. The frame bench reports a
difference of the same size between its EXP 3 and EXP 0 pixels (exp3_excess). The model's search ends one
code away from the transistors' at tt and fast. The bisection's 7 steps resolve the trip to 4.2 mV at tt,
about half the 10 mV step, and the replica in the trip deck decides with its rail loaded by itself alone,
so the model's code is good to one step. No reference pixel sits within a code of a decision.

| Parameter | tt (tt4) | slow (slow1) | fast (fast1) |
|---|---|---|---|
| cpd | 35.29 fF | 35.19 fF | 35.50 fF |
| gain_transfer | 0.2769 | 0.2594 | 0.2982 |
| cs | 92.16 fF | 100.50 fF | 83.55 fF |
| readout_gain | 0.8092 | 0.7905 | 0.8225 |
| readout_offset | -0.5987 V | -0.6165 V | -0.5679 V |
| trip_at_code0 | 0.4471 V | 0.3834 V | 0.5291 V |
| trip_per_code | 9.996 mV | 8.979 mV | 10.991 mV |
| rail_at_code0 | 1.1390 V | 1.1261 V | 1.1527 V |
| rail_per_code | 10.063 mV | 9.049 mV | 10.897 mV |
| release_kick | 4.42 mV | 3.75 mV | 5.01 mV |

## Records

`make model-transfer` and `make model-trim` were run once on the parameters of each of tt4, slow1 and fast1
(`MODEL_RUN=build/helper-model/tt4/spec/model/tt` and so on).

| Record | tt | slow | fast |
|---|---|---|---|
| Imax at TINT = 33 ms | 9.240 pA | 8.293 pA | 10.224 pA |
| largest deviation from the line, Imax/64 to Imax | 0.0018 % | 0.0026 % | 0.0009 % |
| saturated pixels, Imax/64 to Imax | 0 | 0 | 0 |
| lowest saturating current of the 64 | 1.288 Imax | 1.288 Imax | 1.288 Imax |
| replica residual after trim, largest of 200 | 5.56 mV | 5.23 mV | 5.82 mV |
| samples with a replica residual over 15 mV | 0 | 0 | 0 |
| array trip error, mean and sigma | -1.09, 12.82 mV | -1.24, 12.79 mV | -0.72, 12.81 mV |
| array trip error, lowest | -42.4 mV | -41.3 mV | -44.2 mV |
| array pixels more than 15 mV from the target | 805 of 3200 | 786 of 3200 | 796 of 3200 |
| codes at 0 or 31 | 0 | 0 | 0 |

The model is linear in charge, so its transfer curve deviates from the line only by the 1 uV to which the
frame prints vout. What the curve shows is that every exponent is taken in the order of the currents and
that saturation starts above 1.2 Imax, where pd passes -0.1 V within TINT/8. The trim always ends inside the
code range and within a step of its target, but the trim can only null the replica's own offset. Each array
pixel keeps its offset against the replica, so a quarter of the array trips more than 15 mV from vdd/2 at a
pixel-to-replica mismatch of 12 mV sigma, the trip_mismatch row's limit.

A pixel whose trip lies e below vdd/2 can be kept at a check with pd at vdd/2 - e after a drop of
vdd/2 + e, and the same drop over the equal window that follows ends at -2e. Such a pixel saturates
(below -0.1 V) once e passes 50 mV. The lowest array trip error of the 3200 pixels was -42.4 (tt), -41.3
(slow) and -44.2 mV (fast), so at the limit's 12 mV sigma the worst of 200 columns keeps 6 to 9 mV of that
margin. The trip_match bench measured 8.77 mV sigma (README), and model-trim at that sigma on the tt
parameters gives -34.4 mV at the lowest and 340 of 3200 pixels more than 15 mV from the target.

## Leakage record

`make model-leakage` runs the model with the currents of one leakage bench run (`LEAKAGE_RUN`, by default
build/signoff/column/spec/leakage/fast) and the parameters of a model bench run at the same corner. It
reads the run's run.log and run.sp and stops unless the deck ran at 70 C and at the vdd of the model's
parameters. Each current is a charge that the run log prints, over the interval between two of the deck's
measure points.

| Current | Charge in the run log | Interval in the deck |
|---|---|---|
| i_leak_pd | pd_gain_fc | release_pd to next_pd, check 1's release to check 2 |
| i_leak_cs | cs_loss_fc | cleared_cs to next_cs, the clear after check 1's flag readout to check 2 |
| frame-start pd current | pd_total_error_mv_cleared times cpd_ff | start_cleared to check_cleared, frame start to check 1 |

The frame is the real-timing image (TINT = 33 ms, MROW = 10) with the model bench's four photocurrents in
rows 0 to 3, one to each exponent, and the dark row 4. It runs once without leakage and once for each of
four cases: the check interval's pd current alone, Cs's current alone, both, and the frame-start pd current
with Cs's. For every pixel the record prints the value with leakage minus the value without, each taken
against the dark row of its own frame, in mV and in percent of full scale. A pixel that changes exponent is
printed and fails the record.

A constant current L into pd raises the dark row by L TINT / Cpd and an EXP k pixel by L TINT / (2^k Cpd)
in its last window, so dark subtraction leaves (2^k - 1) L TINT / Cpd at pd on the reconstructed value. It
removes the leak from an EXP 0 pixel exactly and leaves seven times the frame's leak on an EXP 3 pixel.
Cs's current differs between rows only through the read order (10 us a row), so its error scales with the
distance of the pixel's row from the dark row.

The deck prints magnitudes. In the run below pd rose against its known charge in both windows, a gain as
named, while Cs, cleared to about 0 V, rose from -18.9 to 17.8 mV over the interval, so it gained charge
there. The record takes Cs's current as a loss, as named, and no run simulated Cs at a mantissa level. The
errors are linear in each current, so the opposite direction flips the sign of the Cs errors. The bench
took its pd currents with pd between 1.33 and 1.20 V. A pixel nearer vdd, such as the dark row, leaks less
from vdd through the reset devices, and a pixel further below leaks more, so an EXP 0 pixel also keeps
part of its leak. The model does not hold that dependence.

### Runs

The leakage run was `signoff sim signoff/column.toml leakage --corner fast --out build/helper-leak`
(helper-leak), on the extracted pixel with the schematic column_load and trim_dac. Its first attempt gave
no value, because the worktree held no build/layout/pixel.gds, and it ran after
`python3 layout/pixel_tile.py build/layout`. No model bench run at fast was in the worktree, so the
model's parameters were written from the fast1 column of the parameters table above to
build/helper-leak/model-fast1/model_parameters.txt, with vdd 1.32 V and vddh 1.95 V. The record was
`make model-leakage MODEL_RUN=build/helper-leak/model-fast1 LEAKAGE_RUN=build/helper-leak/spec/leakage/fast`.

| Leakage bench figure (helper-leak, fast, 70 C) | Value | Current |
|---|---|---|
| pd_gain_fc over 8.2439 ms | 0.0403 fC | i_leak_pd = 4.891 fA |
| cs_loss_fc over 8.2269 ms | 3.012 fC | i_leak_cs = 0.3661 pA |
| pd_total_error_mv_cleared at cpd_ff = 34.93 fF over 16.4939 ms | 9.121 mV | 19.31 fA |
| shutter_gain_fc over 8.2439 ms, part of pd_gain_fc | 0.0042 fC | |

The frame without leakage gave EXP 0 to 3 in rows 0 to 3 (0.568, 1.633, 3.976 and 7.952 pA) and values of
0.1295, 0.3723, 0.9065 and 1.8130 V against a full scale of 2.590 V. No pixel changed exponent in any case.
The table gives the error that leakage adds to each value after dark subtraction.

| Case | Dark row's vout | EXP 0 (row 0) | EXP 1 (row 1) | EXP 2 (row 2) | EXP 3 (row 3) |
|---|---|---|---|---|---|
| i_leak_pd 4.891 fA | +1.115 mV | 0 | +1.116 mV, 0.043 % | +3.344 mV, 0.129 % | +7.800 mV, 0.301 % |
| i_leak_cs 0.3661 pA | -0.156 mV | -0.144 mV, -0.006 % | -0.214 mV, -0.008 % | -0.288 mV, -0.011 % | -0.288 mV, -0.011 % |
| both | +0.959 mV | -0.144 mV, -0.006 % | +0.900 mV, 0.035 % | +3.056 mV, 0.118 % | +7.520 mV, 0.290 % |
| 19.31 fA on pd over the whole frame, and i_leak_cs | +4.247 mV | -0.144 mV, -0.006 % | +4.188 mV, 0.162 % | +12.92 mV, 0.499 % | +30.54 mV, 1.179 % |

Dark subtraction removes pd's leakage from EXP 0 pixels and not from the others, because they collect it
over a shorter window than the dark row, and the error grows with the exponent. At the check interval's
current an EXP 3 pixel reads 7.8 mV (0.30 % of full scale) high.

pd gained four times as much current from frame start to check 1 as between checks 1 and 2. Every latch is
set from frame start to check 1, which opens xlrst, so only xcrst stands between pd and vdd, while a kept
pixel has both off. That cause was not simulated on its own. If it holds, the dark row sees 19.3 fA for the
first half of the frame and 4.9 fA after, and an EXP 3 pixel sees the lower current in its last window,
because check 3 clears every latch 16 us after its reset. The model takes one current, so this case was
not run. By hand it gives (4 x 19.3 + 3 x 4.9) fA TINT / Cpd, 85 mV at pd and 21 mV (0.81 % of full scale)
on the EXP 3 value, between the last two rows of the table.

