# molsnap column slice

molsnap is one column of a global-shutter, wide-dynamic-range image sensor on IHP SG13G2. Sixteen pixels and
a replica pixel share a column line with a current-source load, a sample-and-hold with a flag slicer and a
5-bit rail DAC. The logic (column_control) runs a power-up trim and then frames of exposure TINT.

Each pixel sets its own exposure by conditional reset with X = 2 and W = 3 checks. At TINT/2, 3TINT/4 and
7TINT/8 a pixel whose photodiode node pd has fallen below the trip resets and integrates again for the time
that remains. A pixel that is above the trip at a check clears its latch and integrates to the end of the
frame. The global shutter copies every pd onto its storage capacitor Cs at the same instant, and the rows are
read in the next frame. The logic records the exponent EXP (the number of the last check that reset the
pixel, 0 for none) from flag reads after each check, and the column output gives the mantissa Man, so that
the value of a pixel is Man × 2^EXP. Man is the pixel's output in a dark frame of the same exposure minus its
output in the lit frame. Each pixel's own dark output is subtracted, because the followers' offsets differ
from pixel to pixel.

The trip is set by the rail that the DAC drives onto the sources of the pixels' thick-oxide input devices
during a check. At power-up a successive-approximation search over the 5-bit code trims the rail so that the
replica trips at vdd/2, which cancels the process drift, and the drift of the input devices' threshold at the
temperature and supplies at which the search runs. The code is held until rst_n is asserted again, so the
search must be run again (rst_n pulsed) after the temperature or either supply has moved.

## Block diagram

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

| Block | Netlist | Contents |
|---|---|---|
| pixel | spice/pixel.spice, drawn by layout/pixel_tile.py | photodiode, global and conditional reset, gate-input comparator on the trimmed rail, decision latch, Cs with its storage reset, shutter and flag write, source follower and row select |
| replica | spice/replica.spice | a pixel with a force switch from vref, used only by the search |
| column_load | spice/column_load.spice | mirrored current-source legs for col and col_rep from ibias |
| sample_hold | spice/sample_hold.spice | 2:1 multiplexer, sample capacitor, output follower and flag slicer |
| trim_dac | spice/trim_dac.spice | resistor string, 5-level transmission-gate tree, hv PMOS rail follower with its own reference, park switch and header drive |
| column_control | rtl/column_control.sv | trim search and frame sequencer, registered outputs |

## Pins

### Analog column (spice/column.spice)

| Pin | Direction | Description |
|---|---|---|
| pd0 to pd15 | analog | photodiode nodes, where the bench connects the photocurrents |
| pd_rep | analog | the replica's photodiode node |
| vout | output | column output, the sampled follower level of the selected row |
| flag | output | flag slicer output, high when the selected pixel kept its charge |
| vrail | output | trimmed comparator rail, parked at vdd between checks |
| col, col_rep | analog | column lines of the array and of the replica |
| wake, boost | input, vdd | rail DAC wake (a cycle ahead of boost) and boost |
| grst_n, grst_rep_n, crst_n | input, vddh | global reset of the array and of the replica, conditional reset |
| arm_n, cmp_en, eval, clr | input, vdd | latch arm, comparator enable, evaluation and latch clear |
| srst_n, sh_n, wr | input, vddh | storage reset, shutter and flag write |
| frc | input, vddh | replica force switch |
| rs0 to rs15, rs_rep | input, vddh | row selects |
| ld, ld_rep, sel, smp, flag_en | input, vdd | load legs, multiplexer select, sample and flag slicer enable |
| code4 to code0 | input, vdd | rail DAC code |
| ibias | input | 0.25 uA bias current into the column load, from vddh |
| vref | input | replica force level, vdd/2 |
| vdd, vddh, vss | supply | 1.2 V core, 1.8 V pixel and rail supply, ground |

### Logic (rtl/column_control.sv)

| Port | Direction | Description |
|---|---|---|
| in_vec[2] | input | clock, 1 MHz |
| in_vec[1] | input | rst_n, asynchronous, active low |
| in_vec[0] | input | flag from the sample-and-hold, sampled mid-cycle by the bench's flip-flop |
| out_vec[47:13] | output | the control lines above, registered on the clock's rising edge |
| out_vec[12:8] | output | code[4:0] |
| out_vec[7] | output | trim_done |
| out_vec[6] | output | mvalid, high while a mantissa is on vout |
| out_vec[5:4] | output | EXP of the row being read |
| out_vec[3:0] | output | row being read |

In reset the outputs hold the global reset and the storage reset on, every latch armed (arm_n high), the
shutter and row selects off and the code at 10000.

| Parameter | Default | Description |
|---|---|---|
| TINT | 256 | exposure in clock cycles, at least 184 |
| MROW | 5 | clock cycles a mantissa row |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.2 | 1.32 | V |
| vddh | 1.65 | 1.8 | 1.95 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock | | 1 | | MHz |
| ibias | | 0.25 | | uA |
| Photocurrent, as run by the frame bench (1:64, TINT = 256 us) | 0.0156 | | 1 | nA |

The supplies' ranges are independent. Sign-off runs the typical corner (tt, 1.2 V, 1.8 V, 27 C), the slow
corner (ss, 1.08 V, 1.65 V, 0 C, worst-case resistors and capacitors) and the fast corner (ff, 1.32 V,
1.95 V, 70 C, best-case passives), with 30 mismatch samples where matching matters.

## Timing

After reset release the search takes 37 cycles (trim_done), and the first frame's global reset releases at
cycle 43. In cycles counted from that release (G):

| Event | Cycle | Lines |
|---|---|---|
| global reset release | G | grst_n rises |
| check k (k = 1, 2, 3) | G + TINT - TINT/2^k - 7 to G + TINT - TINT/2^k + 16 | wake, boost, srst_n, cmp_en, eval, crst_n, then 16 flag reads |
| conditional reset release of check k | G + TINT - TINT/2^k | crst_n rises |
| storage reset before the transfer | G + TINT - 3 | srst_n low |
| shutter | G + TINT - 1 to G + TINT | sh_n low for one cycle |
| next global reset | G + TINT + 1 | grst_n and arm_n fall |
| mantissa reads of the previous frame | 1 to 16·MROW cycles into the next frame | rs, ld, smp, mvalid, row, EXP |

```
cycle       G        G+128        G+192    G+224    G+253 G+255 G+256
grst_n  ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
crst_n  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾‾\_/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
boost   __________________/‾‾\__________/‾‾\____/‾‾\_____________________
srst_n  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\/‾‾‾‾‾‾‾‾‾‾‾‾\/‾‾‾‾‾‾\/‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾‾‾‾‾‾
sh_n    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾‾
window  |<---------------------- EXP 0: TINT ------------------------->|
                             |<------------ EXP 1: TINT/2 ------------>|
                                           |<--- EXP 2: TINT/4 ------->|
                                                    |<-- EXP 3: TINT/8 >|
```

## Electrical characteristics

<!-- electrical table begins: generated by doc/datasheet.py, do not edit by hand -->
Figures of the clean-clone run of the commit titled "Logic bench cases that hold for a lifted replica". Every column bench simulates the extracted pixel (the droop
and settle benches the extracted tile) with the schematic column blocks, which signoff labels
schematic. Where a row runs on mismatch samples, the figure is the statistic that the row names.
Rows marked stretch gate nothing. The first rows are the specification's, the rest the project's.

| Row | Limit | Unit | tt | slow | fast | Netlist (signoff's label) |
|---|---|---|---|---|---|---|
| pixel_power: Average pixel power at 30 frames per second | at most 10 | nW | 1.325 |  |  | schematic |
| pixel_power_stretch (stretch): Average pixel power at 30 frames per second, stretch | at most 5 | nW | 1.325 |  |  | schematic |
| column_power: Column power excluding pixels at a 100 kHz row rate | at most 15 | uW | 3.45 |  |  | schematic |
| trim_residual: Replica trip point error after trim | at most 15 | mV | 7.048 | 2.913 | 7.556 | schematic |
| trim_cycles: Clock cycles of 1 MHz until the trim code settles | at most 40 | cycles | 37.3 | 37.3 | 37.3 | schematic |
| untrimmed_error (stretch): Replica trip point error before trim, reported | reported | mV | 7.048 | 11.63 | 47.7 | schematic |
| trim_residual_stretch (stretch): Replica trip point error after trim, stretch | at most 5 | mV | 7.048 | 2.913 | 7.556 | schematic |
| trip_mismatch: Pixel-to-replica trip point mismatch | at most 12 | mV | 8.294 |  |  | schematic |
| function_typical: Pixels captured correctly in a whole-column frame, typical corner | at least 16 | pixels | 16 |  |  | schematic |
| function: Pixels captured correctly in a whole-column frame | at least 16 | pixels | 16 | 16 | 16 | schematic |
| saturation: Saturated pixels over photocurrents spanning 1:64 | at most 0 | pixels | 0 | 0 | 0 | schematic |
| linearity: Deviation of Man*X^EXP from a fitted line after dark subtraction | at most 3 | % | 0.8526 | 1.23 | 0.4279 | schematic |
| storage_droop: Storage droop over 1 ms at 70 C | at most 20 | mV |  |  | 3.152 | schematic |
| column_settling: Column output error 4 us after row select | at most 2 | mV |  | 0.0288 |  | schematic |
| model_agreement: Model against transistors on the reconstructed value | at most 1 | % of full scale | 0.0706 | 0.0959 | 0.1569 | schematic |
| logic_bench: Failed checks of the self-checking logic bench | at most 0 | checks | 0 |  |  | configured |
| logic_reset: Outputs unknown after reset in Icarus | at most 0 | outputs | 0 |  |  | configured |
| flow_violations: Routing and DRC violations of the logic's flow | at most 0 | violations | 0 |  |  | configured |
| flow_setup_slack: Worst setup slack of the logic, slow and fast, 5% derate | at least 0 | ns | 97.43 |  |  | configured |
| flow_hold_slack: Worst hold slack of the logic, slow and fast, 5% derate | at least 0 | ns | 0.106 |  |  | configured |
| exposure_window_0: Exposure from the global reset's release to the shutter, TINT = 256 us | at least 255.99, at most 256.01 | us | 256 | 256 | 256 | schematic |
| exposure_window_3: Exposure from check 3's release to the shutter, TINT/8 = 32 us | at least 31.99, at most 32.01 | us | 32 | 32 | 32 | schematic |
| lv_stress: Largest distance by which a thin-oxide node of the pixels, replica, DAC tree and rail follower leaves vss to vdd in the frame | at most 100 | mV | 89.39 | 95.77 | 47.69 | schematic |
| exp3_excess (stretch): Value per unit of photocurrent of the EXP 3 pixels against the EXP 0 pixels on the storage nodes, reported | reported | % | 0.3983 | 0.3998 | 0.0926 | schematic |
| readout_gain: Gain of the readout chain at the dark level against its gain over the full swing | at most 1 | % | 0.01847 | 0.02392 | 0.01704 | schematic |
| check_edge_decisions: Wrong decisions with eight pixels 15 mV below and eight 15 mV above the target trip | at most 0 | pixels | 0 | 0 | 0 | schematic |
| check_lift: Largest change of pd at a check in a pixel that is not reset there, pixels 5 to 60 mV above the target trip | at most 6 | mV | 0.1096 | 0.1212 | 1.213 | schematic |
| check_lift_pixels: Pixels of the check lift bench that kept their charge, so that the lift is measured | at least 8 | pixels | 10 | 15 | 16 | schematic |
| check_edge_droop: Rail droop at the check with sixteen pixels near the trip | at most 2 | mV | 0.33 | 0.189 | 0.481 | schematic |
| rail_droop: Rail droop for a 3.4 uA load step with the bias raised | at most 2 | mV | 1.126 | 1.371 | 0.97 | schematic |
| rail_step: Smallest rail step of the trim DAC, positive for a monotonic DAC | at least 5 | mV | 9.931 | 8.922 | 10.75 | schematic |
| rail_overshoot: Largest excursion of vrail past its final level after a wake or a code step. The rail reaches the thin-oxide tree only through the follower's gate, which sits at most 0.9 V (tap 31, fast), so 100 mV keeps it far inside vdd + 0.1 V | at most 100 | mV | 47.26 | 56.14 | 40.07 | schematic |
| rail_settle_wake: Rail within 2 mV of its level after the boost edge. cmp_en follows the boost by two cycles of 1 MHz | at most 2 | us | 0.2449 | 0.4599 | 0.1584 | schematic |
| rail_settle_step: Rail within 2 mV of its level after a code step of 1 to 31 codes. A trial code of the search lands one cycle before cmp_en | at most 1 | us | 0.3334 | 0.7519 | 0.2219 | schematic |
| rail_lv_margin: Least margin of every thin-oxide node of the DAC to vss - 0.1 V and vdd + 0.1 V through sleep, wake, code steps and the pixels' wake | at least 0 | mV | 56.95 | 50.74 | 52.03 | schematic |
| flag_read: Both flag levels read correctly within 0.9 us | at least 1 | pass | 1 | 1 | 1 | schematic |
| leakage_pd: Charge gained by pd from its switches over a check interval of 8.25 ms at 70 C (20 fA budget) | at most 0.165 | fC |  |  | 0.04032 | schematic |
| leakage_cs: Charge lost by Cs over a check interval of 8.25 ms at 70 C (0.8 pA budget) | at most 6.6 | fC |  |  | 3.012 | schematic |
| leakage_frame_start: Error that the shutter adds to pd from frame start to check 1 at real timing, Cs cleared after readout | at most 1.5 | mV |  |  | 0.003436 | schematic |
| trim_residual_vdd_high_vddh_low: Replica trip error after trim with vdd 1.32 V and vddh 1.65 V (tt vdd=1.32 vddh=1.65 3.171) | at most 15 | mV |  |  |  | schematic |
| trim_residual_vdd_low_vddh_high: Replica trip error after trim with vdd 1.08 V and vddh 1.95 V (tt vdd=1.08 vddh=1.95 1.69) | at most 15 | mV |  |  |  | schematic |
| tile_storage_droop: Storage droop over 1 ms on the extracted two by two tile, dark and bright levels held | at most 20 | mV |  |  | 3.152 | layout |
<!-- electrical table ends -->

## Plots

The plots are generated by doc/datasheet.py (`make datasheet`) and doc/plots.py (`make plots`) from the
clean-clone run of the commit titled "Logic bench cases that hold for a lifted replica", except the tile,
which layout/plot_tile.py draws from the layout script, and the model's transfer curve, which
benches/model_records.py writes from a model bench run (model note).

| Plot | File |
|---|---|
| Reconstructed value against photocurrent with the fitted line at each corner | frame_values.png |
| One pixel through checks 2 and 3 and the transfer at tt | frame_waveforms.png |
| Trim residual at each corner and crossed supply | trim_residual.png |
| Pixel and column power by supply at tt | power.png |
| The drawn two by two tile | pixel_tile.png |
| Transfer curve of the model over 1:64 and beyond | model_transfer.png |

## Model

rtl/model/column_model.sv is a real-number model of the column with the logic's control lines as its
inputs. Its parameters (Cpd, Cs, the transfer gain, the trip against rail code, the readout's gain and
offset) are extracted from short block runs at each corner by the model bench, which compares the model with
a transistor frame of five pixels (four lit, one dark) on the reconstructed value (row model_agreement).

## Open items

The rows that are not met and the parts not yet built are listed in signoff/pending with their reasons, and
`.ci/run` prints the list.
