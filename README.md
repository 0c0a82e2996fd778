# molsnap

molsnap is a column slice of a global-shutter, wide-dynamic-range pixel for low-power vision chips on IHP
SG13G2. Sixteen pixels and a replica pixel share one column with a current-source load, a sample-and-hold
and a 5-bit rail DAC, and synthesisable SystemVerilog logic runs them. Each pixel sets its own exposure by
conditional reset (X = 2, W = 3): at TINT/2, 3TINT/4 and 7TINT/8 a pixel whose integrating node lies below
the trip point Vreset/2 resets and integrates again for the time that remains. The readout records the
mantissa on the column output and the exponent in the logic, so that a pixel's value is Man × 2^EXP. Man is
the pixel's output in a dark frame of the same exposure minus its lit output, each pixel's own dark output
being subtracted because the followers' offsets differ. At power-up a successive-approximation search trims
the comparators' rail so that the replica trips at vdd/2. The code is held until rst_n is asserted again, so
the search must be run again (rst_n pulsed) after the temperature or either supply has moved.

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

The figures below are those of the clean-clone `.ci/run` of the commit titled "Logic bench cases that hold
for a lifted replica", run with an empty HOME on this machine's two cores. Every column bench simulates the
pixel extracted from its layout (the droop and settle benches the extracted two by two tile) with the
schematic column_load, sample_hold and trim_dac, which signoff labels as the schematic. The model row
compares the real-number model with a transistor frame of five pixels. Where a row runs at several corners
the worst figure is given with its corner. doc/datasheet.md gives every row at every corner, and
`signoff/pending` lists what is not met or not built, with the reasons.

| Row | Limit | Figure | Bench, corner | Netlist |
|---|---|---|---|---|
| pixel_power | at most 10 nW | 1.32 nW | pixel_power, tt | extracted pixel, schematic blocks |
| column_power | at most 15 uW | 3.45 uW | column_power, tt | extracted pixel, schematic blocks |
| trim_residual | at most 15 mV | 7.56 mV | trim, fast (7.05 mV at tt, 2.91 mV at slow) | extracted pixel, schematic blocks |
| trim_cycles | at most 40 | 37.3 | trim, every corner, from reset release | extracted pixel, schematic blocks |
| trip_mismatch | at most 12 mV sigma | 8.29 mV | trip_match, tt, 30 samples, pd floating | extracted pixel, schematic blocks |
| function_typical, function | at least 16 pixels | 16 | frame, every corner | extracted pixel, schematic blocks |
| saturation | at most 0 pixels | 0 | frame, every corner | extracted pixel, schematic blocks |
| linearity | at most 3 % | 1.23 % | frame, slow (0.85 % at tt, 0.43 % at fast) | extracted pixel, schematic blocks |
| storage_droop | at most 20 mV | 3.15 mV | droop, fast, extracted tile | extracted tile, schematic blocks |
| column_settling | at most 2 mV | 0.029 mV | settle, slow, extracted tile | extracted tile, schematic blocks |
| model_agreement | at most 1 % of full scale | 0.157 % | model, fast (0.071 % at tt, 0.096 % at slow) | model against extracted pixel, schematic blocks |
| logic_bench, logic_reset | 0 failed checks, 0 unknown outputs | 0, 0 | logic (Icarus) | RTL and model |
| flow_violations, setup and hold slack | 0, at least 0 ns | 0, 97.4 ns (slow), 0.106 ns (fast) | flow, corner parasitics, 5 % derate | routed logic |
| tile_storage_droop | at most 20 mV | 3.15 mV | tile_droop, fast, extracted tile | extracted tile, schematic blocks |

The project's own rows cover the design review's cases, all met. Every exposure window reads 256, 128, 64 and
32 us within 0.1 ns at every corner, and no thin-oxide node of the pixels, the replica, the DAC tree or the
rail follower leaves vss to vdd by more than 95.8 mV (slow, pixel 0's clrm) against 100 mV. A check moves the
pd of a pixel 5 to 60 mV above the trip by 1.21 mV at most (check_lift, fast), and with eight pixels 15 mV
below and eight 15 mV above the target trip no decision is wrong (check_edge, every corner). The EXP 3 pixels
store 0.09 to 0.40 % more per unit of photocurrent than the EXP 0 pixels (frame, reported). The readout
chain's gain at the dark level differs from its full-swing gain by 0.024 % (slow). The rail DAC steps by
8.92 mV at least, overshoots by 56 mV and settles within 0.75 us at most (dac, slow), and a search run at
the crossed supplies leaves 3.17 and 1.69 mV. Over a check interval of 8.25 ms at 70 C (fast), pd gains 0.040 fC
against 0.165 fC and Cs loses 3.01 fC against 6.6 fC. The tile passes DRC and LVS. The trim's stretch row
(5 mV) is missed at tt and fast.

The reconstructed values against photocurrent at each corner (doc/frame_values.png), one pixel through checks
2 and 3 and the transfer at tt (doc/frame_waveforms.png), the trim residuals (doc/trim_residual.png) and the
power by supply (doc/power.png) are generated by doc/plots.py and doc/datasheet.py from that run.

The spec check took 1,319 s and the whole `.ci/run` 1,759 s. The clean-clone run of the commit titled
"Datasheet: the model's reference frame has five pixels" gave the same figures in 1,799 s, and that of the
commit titled "Trim: repeat a stopped search at 40 ns" passed in 2,655 s, because its lit frame at tt stopped at
the 50 ns step and was run again at 40 ns. In the first of these runs the frame bench ran its dark and lit
frames side by side in 14.6 (tt), 11.9 (slow) and 11.7 (fast) minutes under that run's load, against the aim
of 5 minutes, and the model bench in 5.3 to 5.5 minutes a corner. On a machine with 8 cores, the clean-clone
run of the commit titled "Datasheet and README: per-pixel dark subtraction, and the trim holds where it ran"
gave the same figures in 956 s. Its frames took 7.7 (tt), 6.2 (slow) and 6.1 (fast) minutes a corner, and
the lit frame at tt stopped at 27.502 us at the 50 ns step and passed at 40 ns. Before the slow corner's pivot threshold was
mended (slow corner pivots note), the spec check of the clean-clone run of the commit titled "README: layout
and crossings folders" took 4,515 s, with the slow frame at 65 minutes.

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

The datasheet's electrical table and plots, and the frame plots, are regenerated from a sign-off run of both
configurations (matplotlib is installed by the targets), and the crossing corners run outside CI:

    make datasheet RUN='the run of the commit titled "..."'
    make plots
    make crossings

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
| doc | the datasheet, the design review, design notes and the generated plots |
