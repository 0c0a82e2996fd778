# molsnap

molsnap is a column slice of a global-shutter, wide-dynamic-range pixel for low-power vision chips on IHP
SG13G2. Sixteen pixels and a replica pixel share one column with a current-source load, a sample-and-hold
and a 5-bit rail DAC, and synthesisable SystemVerilog logic runs them. Each pixel sets its own exposure by
conditional reset (X = 2, W = 3): at TINT/2, 3TINT/4 and 7TINT/8 a pixel whose integrating node lies below
the trip point Vreset/2 resets and integrates again for the time that remains. The readout records the
mantissa on the column output and the exponent in the logic, so that a pixel's value is Man × 2^EXP. At
power-up a successive-approximation search trims the comparators' rail so that the replica trips at vdd/2.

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

Every figure below comes from `signoff sim signoff/column.toml BENCH --corner tt` on the schematic netlists
of `spice/` (no block is drawn yet), at the typical corner (tt, vdd 1.2 V, vddh 1.8 V, 27 C). The
specification's limits are in `signoff/column.limits.toml`. Rows that are not met, and parts not yet built,
are listed in `signoff/pending` with their reasons.

| Row | Limit | Figure | Bench and netlist |
|---|---|---|---|
| function_typical (pixels captured correctly) | 16 | see `signoff/pending` | frame, schematic, tt |

## Use

The tools are the ones installed on this machine: ngspice 45 with XSPICE d_cosim and Icarus Verilog 13,
Yosys, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command
`signoff`, which the project needs for its sign-off. Only a run whose last line reads SIGNOFF PASS is
signed off.

Set up and run the main job (build the logic image and the sizing tables, then sign off):

    make all && signoff run signoff/column.toml

Run the tests (measurement code, sizing, the d_cosim bridge order and the logic testbench):

    make test

`.ci/run` does both from a clean clone and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice | one block a file: pixel, replica, pixel_tile, column_load, sample_hold, trim_dac, column |
| rtl | column_control with the trim search and the frame sequencer |
| benches | ngspice decks for each group of rows, and the scripts that measure their waveforms |
| sizing | gm/ID and delay sweeps and the script that sizes the blocks from them |
| signoff | column.toml, the locked column.limits.toml and the pending list |
| tests | tests of the measurement and sizing code, the logic testbench, test cases |
| doc | the design review, design notes |
