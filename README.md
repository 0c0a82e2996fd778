# molsnap

molsnap is a column slice of a global-shutter, wide-dynamic-range pixel for low-power vision chips on IHP
SG13G2. Sixteen pixels and a replica pixel share one column with a current-source load, a sample-and-hold
and a 5-bit rail DAC, and synthesisable SystemVerilog logic runs them. Each pixel sets its own exposure by
conditional reset (X = 2, W = 3): at TINT/2, 3TINT/4 and 7TINT/8 a pixel whose integrating node lies below
the trip point Vreset/2 resets and integrates again for the time that remains. The readout records the
mantissa on the column output and the exponent in the logic, so that a pixel's value is Man × 2^EXP. At
power-up a successive-approximation search trims the comparators' rail so that the replica trips at vdd/2.

Each pixel compares its integrating node on the gate of a thick-oxide PMOS whose source and well the trimmed
rail drives during a check, against a starved pull-down, so a check exchanges no charge with pd and the rail
sets the trip with a sensitivity of one. A thin-oxide latch holds the decision and drives the conditional
reset and the flag write. The replica decides the same way with its pd released from vref before the wake.
The column load mirrors the 0.25 uA ibias that the bench supplies. The rail buffer has its own reference, a
diode and an rppd from vddh, and it conducts only from wake, asserted a cycle ahead of boost, to the end of a
check. Between checks the string is open at its foot and the rail is parked at vdd, so the DAC draws about
1 nW at tt. The reference has a single operating point, so no block is self-biased and no start-up circuit is
needed.

```
  pd[15:0] (photocurrents)                     vref
     |                                          |
  +--v--------+ x16                      +------v-----+
  |  pixel    |                          |  replica   |  pixel and force switch
  +--+--------+                          +------+-----+
     | col                                      | col_rep
     +--------+------------------+--------------+
              |                  |
       +------v------------------v----+
       | column_load (one leg a line) |
       +------+------------------+----+
              |                  |
            +-v------------------v-+
            | sample_hold          |  2:1 mux, sample, flag slicer
            +--+---------------+---+
          vout |               | flag
               |   +-----------v----+  code[4:0]  +----------+
               |   | column_control |------------>| trim_dac |--> vrail, cmp_en_n
               |   | (logic)        |--> pixel    +----------+
               |   +----------------+    controls
```

## Results

The table below still gives the figures of the last clean-clone `.ci/run` that finished, on the commit titled
"Design review and note on the replica's release kick", with an empty HOME, on the schematic netlists of
`spice/` before the pixel and tile were drawn. Where a row runs at several corners the worst figure is given
with its corner. Rows that are not met, and parts not yet built, are listed in `signoff/pending` with their
reasons.

Since then the pixel and tile are drawn and every bench simulates the extracted pixel (droop and settle the
extracted tile), and the rail DAC sleeps between checks. The clean-clone run of the commit titled "README:
layout and crossings folders" finished its spec check in 4,515 s, with every row met at every corner except the
leakage rows, whose deck could not yet read the extracted pixel. On the extracted pixel it gave (tt and
fast here, slow below): function 16 and saturation 0 at tt and fast, linearity 0.81 % (tt) and
0.43 % (fast), lv_stress 89.3 mV (tt, the replica's clrm) and 47.8 mV (fast), windows exact, trim residual
7.05 mV (tt, code 16), 2.91 mV (slow, code 17) and 7.56 mV (fast, code 11) in 37.3 cycles, check_edge 0
wrong at tt and fast, check_lift 0.12 mV (tt) and 1.21 mV (fast), trip mismatch 8.3 mV sigma (30 samples),
column power 3.45 uW and pixel power 1.32 nW at tt, storage droop 3.15 mV (fast), settling 1.28 mV (slow),
readout gain error 0.024 % at most, rail overshoot 56 mV and settling 0.75 us at most (dac, slow), and the
flow with no violation (setup slack 97.9 ns, hold slack 0.11 ns). At slow the frame gave function 16,
saturation 0, linearity 1.24 % and lv_stress 96.0 mV (pixel 0's clrm), check_edge 0 wrong and check_lift
0.12 mV. The tile passes DRC and LVS and its
droop is 2.94 mV at fast (tile_droop bench, run while working). The leakage bench could not read the
shutter and Cs of the extracted pixel in that run, so its rows gave no value there. With the deck mended,
one run at fast while working gave pd 0.040 fC and Cs 3.01 fC over the check interval, both within their rows.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| pixel_power | at most 10 nW | 1.32 nW | pixel_power, tt |
| column_power | at most 15 uW | 9.18 uW | column_power, tt |
| trim_residual | at most 15 mV | 3.54 mV | trim, fast (1.07 mV at tt, 0.94 mV at slow) |
| trim_cycles | at most 40 | 37.3 | trim, every corner, from reset release |
| untrimmed_error | reported | 27.5 mV | trim, slow (18.8 mV at tt, 7.4 mV at fast) |
| trip_mismatch | at most 12 mV sigma | 8.77 mV | trip_match, tt, 30 samples, pd floating |
| function_typical | at least 16 pixels | 16 | frame, tt |
| function | at least 16 pixels | 16 | frame, every corner |
| saturation | at most 0 pixels | 0 | frame, every corner |
| linearity | at most 3 % | 1.89 % | frame, fast (0.95 % at tt, 1.11 % at slow) |
| storage_droop | at most 20 mV | 1.74 mV | droop, fast, schematic tile |
| column_settling | at most 2 mV | 0.081 mV | settle, slow, schematic tile |
| flow_violations, setup and hold slack | 0, at least 0 ns | 0, 98.0 ns, 0.10 ns | flow |
| model_agreement | at most 1 % of full scale | 0.157 % | model, fast (0.071 % at tt, 0.096 % at slow), runs while working (model note) |
| logic_bench, logic_reset | | not built | |

The project's own rows cover the design review's cases. In the frame, every exposure window reads 256, 128,
64 and 32 us within 0.1 ns at every corner, and no thin-oxide node of the pixels, the replica or the rail DAC
leaves vss to vdd by more than 70.6 mV (slow) against 100 mV. A check keeps at most 1.99 mV on the pd of a
pixel 5 to 60 mV above the trip (check_lift, every corner), and with eight pixels 15 mV below and eight 15 mV
above the trip no decision is wrong and the rail droops 0.64 mV at most (check_edge). The EXP 3 pixels store
0.15 to 0.41 % more per unit of photocurrent than the EXP 0 pixels (frame, reported). The readout chain's
gain at the dark level differs from its full-swing gain by 0.076 % (readout, fast). The rail DAC droops
1.70 mV under a 3.4 uA step and steps by 8.98 mV at least (dac, slow). The trim holds 2.39 mV and 0.70 mV at
the crossed supplies. Storage leakage at 70 C, fast, gives Cs 3.39 fC and pd 0.354 fC over 8.25 ms, the
latter against 0.165 fC, not met.

The reconstructed values against photocurrent at each corner (doc/frame_values.png) and the waveforms of
one pixel through checks 2 and 3 and the transfer at tt (doc/frame_waveforms.png) are generated by
doc/plots.py (`make plots`) from that run's frame waveforms.

The whole `.ci/run` took 2,196 s on 8 cores. The frame bench, which runs its dark and lit frames side by
side, took 15.7 minutes at tt, 23.5 at slow and 15.2 at fast under that run's load.

## Use

The tools are the ones installed on this machine: ngspice 45 with XSPICE d_cosim and Icarus Verilog 13,
Yosys, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command
`signoff`, which the project needs for its sign-off. Only a run whose last line reads SIGNOFF PASS is
signed off.

Set up and run the main job (build the logic image and the sizing tables, then sign off each configuration):

    make all && signoff run signoff/column.toml && signoff run signoff/tile.toml

Run the tests (measurement code, sizing, the d_cosim bridge order and the logic testbench):

    make test

`.ci/run` does both from a clean clone and prints `signoff/pending`.

The model's long records (transfer curve over 64 currents, trim over 200 mismatch samples, and the error
that the leakage bench's currents add to a real 33 ms frame at fast) run outside CI on the parameters of one
model bench run:

    make model-transfer MODEL_RUN=build/signoff/column/spec/model/tt
    make model-trim MODEL_RUN=build/signoff/column/spec/model/tt
    make model-leakage MODEL_RUN=build/signoff/column/spec/model/fast LEAKAGE_RUN=build/signoff/column/spec/leakage/fast

## Layout of the project

| Folder | Contents |
|---|---|
| spice | one block a file: pixel, replica, pixel_tile, column_load, sample_hold, trim_dac, column |
| rtl | column_control with the trim search and the frame sequencer, and in rtl/model the real-number model of the column with its Icarus frame |
| benches | ngspice decks for each group of rows, and the scripts that measure their waveforms |
| sizing | gm/ID and delay sweeps and the script that sizes the blocks from them |
| layout | the gdstk script that draws the pixel and the two by two tile, its picture and the coupling table of the extracted pixel |
| crossings | the configuration of the crossing corners that `make crossings` runs outside CI |
| signoff | column.toml and tile.toml, the locked limits files they include, and the pending list |
| tests | tests of the measurement and sizing code, the logic testbench, test cases |
| doc | the design review, design notes |
