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
No block is self-biased: the column load and the rail buffer mirror the 0.25 uA ibias that the bench
supplies, so no start-up circuit is needed.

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

Every figure below comes from the whole `signoff run signoff/column.toml` of `.ci/run` on a clean clone of
the commit titled "Results of the first full sign-off run, pending rows for the unmet figures", on the
schematic netlists of `spice/` (no block is drawn yet). Where a row
runs at several corners the worst figure is given with its corner. Rows that are not met, and parts not yet
built, are listed in `signoff/pending` with their reasons.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| pixel_power | at most 10 nW | 1.65 nW | pixel_power, tt |
| column_power | at most 15 uW | 9.95 uW | column_power, tt |
| trim_residual | at most 15 mV | 5.95 mV | trim, fast (0.73 mV at tt) |
| trim_cycles | at most 40 | 40 | trim, every corner |
| untrimmed_error | reported | 38.1 mV | trim, slow (8.9 mV at tt) |
| trip_mismatch | at most 12 mV sigma | 4.43 mV | trip_match, tt, 30 samples |
| function_typical | at least 16 pixels | 11, not met | frame, tt |
| function | at least 16 pixels | 10 at fast (11 at slow), not met | frame |
| saturation | at most 0 pixels | 0 | frame, every corner |
| linearity | at most 3 % | 27.8 % at tt (21.0 % at slow), not met | frame |
| storage_droop | at most 20 mV | 1.86 mV | droop, fast |
| column_settling | at most 2 mV | 0.072 mV | settle, slow |
| flow_violations, setup and hold slack | 0, at least 0 ns | 0, 98.2 ns, 0.11 ns | flow |
| model_agreement, logic_bench, logic_reset | | not built | |

The project's own rows cover the design review's cases: the exposure windows (TINT/8 within 10 ns at every corner,
TINT 27.5 ns long at fast against 10 ns, not met), the largest lv gate voltage (1.56 V against 1.6 V), the rail droop and step of the
trim DAC (1.84 mV, 9.0 mV), the flag read, the storage leakage at 70 C (Cs 3.6 fC gained, pd 0.34 fC gained
against 0.165 fC, not met) and the trim at crossed supplies (4.0 mV and 0.9 mV). The check_edge decisions
are not met (eight wrong at every corner, design review D7).

## Use

The tools are the ones installed on this machine: ngspice 45 with XSPICE d_cosim and Icarus Verilog 13,
Yosys, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command
`signoff`, which the project needs for its sign-off. Only a run whose last line reads SIGNOFF PASS is
signed off.

Set up and run the main job (build the logic image and the sizing tables, then sign off each configuration):

    make all && signoff run signoff/column.toml && signoff run signoff/tile.toml

Run the tests (measurement code, sizing, the d_cosim bridge order and the logic testbench):

    make test

`.ci/run` does both from a clean clone and prints `signoff/pending`. A whole run took 30 minutes on 8 cores,
most of it the frame bench at about 20 minutes a corner.

## Layout of the project

| Folder | Contents |
|---|---|
| spice | one block a file: pixel, replica, pixel_tile, column_load, sample_hold, trim_dac, column |
| rtl | column_control with the trim search and the frame sequencer |
| benches | ngspice decks for each group of rows, and the scripts that measure their waveforms |
| sizing | gm/ID and delay sweeps and the script that sizes the blocks from them |
| signoff | column.toml and tile.toml, the locked limits files they include, and the pending list |
| tests | tests of the measurement and sizing code, the logic testbench, test cases |
| doc | the design review, design notes |
