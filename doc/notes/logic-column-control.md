# Column control logic

The column control logic sequences the column slice from a single clock. After reset it trims the 5-bit rail DAC code by successive approximation on the flag of the replica, and then it runs frames without end. Every frame contains a global reset, three conditional-reset checks whose flags give each pixel a two-bit exponent, the mantissa readout of the previous frame and a shutter. The logic is synthesisable SystemVerilog in `rtl/`, and it runs inside ngspice as an Icarus image through the XSPICE d_cosim model (`simulation="ivlng"`).

| Module | File | Function |
| --- | --- | --- |
| column_control | `rtl/column_control.sv` | top, output registers and half-cycle shutter |
| trim_search | `rtl/trim_search.sv` | trim of the 5-bit rail DAC code in cycles 1 to 40 |
| frame_sequencer | `rtl/frame_sequencer.sv` | frame loop, the 16 exponent registers and the parameter checks |
| column_control_dcosim | `rtl/cosim/column_control_dcosim.sv` | top of the Icarus image, not synthesised |

column_control_dcosim is placed outside `rtl/*.sv` so that synthesis never reads it.

## Parameters

| Parameter | Bench timing | Real timing | Meaning |
| --- | --- | --- | --- |
| TINT | 256 | 33000 | cycles from the release edge G to the shutter |
| MROW | 5 | 10 | cycles per row in the mantissa readout |

The bench timing values are the defaults. Check k releases crst_n at offset R_k = TINT - (TINT >> k) from G. Elaboration stops in Icarus and in slang, with a message that begins with `column_control: `, unless all of these hold:

- 16*MROW + 2 < TINT/2 - 5
- MROW >= 1
- R1 + 16 < R2 - 6, R2 + 16 < R3 - 6 and R3 + 16 < TINT - 2, which needs TINT/8 to exceed about 22

The last rule keeps the three checks and the transfer from overlapping.

## Ports

| in_vec bit | Signal | Function |
| --- | --- | --- |
| 2 | clk | clock, rising edge active |
| 1 | rst_n | asynchronous reset, active low |
| 0 | flag | 1 when the replica or the pixel kept its charge |

| out_vec bits | Signal | Reset value |
| --- | --- | --- |
| 46 | boost | 0 |
| 45 | grst_n | 0, and 1 when idle from cycle 43 |
| 44 | grst_rep_n | 0 |
| 43 | arm_n | 1 |
| 42 | crst_n | 1 |
| 41 | cmp_en | 0 |
| 40 | eval | 0 |
| 39 | srst_n | 1 |
| 38 | sh_n | 1 |
| 37 | wr | 0 |
| 36 | clr | 0 |
| 35 | frc | 0 |
| 34 | rs_rep | 0 |
| 33:18 | rs[15:0] | 0 |
| 17 | ld | 0 |
| 16 | ld_rep | 0 |
| 15 | sel | 0 |
| 14 | smp | 0 |
| 13 | flag_en | 0 |
| 12:8 | code[4:0] | 10000 |
| 7 | trim_done | 0 |
| 6 | mvalid | 0 |
| 5:4 | exp_out[1:0] | 0 |
| 3:0 | row[3:0] | 0 |

grst_rep_n is driven by the same register as frc, so the two are always equal.

## Operation

Cycle n begins at the nth rising edge after rst_n is released, and the first of these edges is edge 0. Every output is a flip-flop on the rising clock edge with an asynchronous reset, except sh_n. code and trim_done come directly from registers in trim_search.

Both sequencers count the cycle that the coming edge will start. trim_search counts cycles 0 to 41 and holds at 41, and frame_sequencer counts the offset from the release edge G, from 0 to TINT+2. The values of that cycle are decoded from the count and registered in column_control at the edge that starts it, so an event at cycle n is a register loaded at edge n. A flag is sampled at the edge that ends its read cycle. The decode of the read cycle sets a pending bit, and the next edge writes flag into the trial bit of the code or into the exponent of the row.

sh_n is low for half a cycle only. A rising-edge register (sh_q) sets it low at edge G+TINT, and a falling-edge register (sh_fall_q) copies sh_q at the next falling edge and ends the pulse. sh_n is formed as NOT(sh_q AND NOT sh_fall_q), and neither transition can produce a glitch.

### Trim

The code is 10000 after reset. Bit b is tried in the eight cycles that begin at cycle 1 + 8(4 - b), so bit 4 is tried first and bit 0 ends at cycle 40. boost, frc and grst_rep_n are 1 in every trim cycle. The trial bit is set in phase 0 and stays set unless the flag sampled at the end of phase 7 is 0, which means the replica reset.

| Phase | Outputs |
| --- | --- |
| 0 | trial bit set, arm_n and srst_n low |
| 2 | cmp_en |
| 3 | cmp_en, eval |
| 4 | cmp_en |
| 5 | wr |
| 6, 7 | rs_rep, ld_rep, sel, smp, flag_en |

The result is the largest code for which the replica keeps its charge. trim_done rises and frc falls at edge 41.

### Frames

frame_sequencer starts at edge 40 and loads offset TINT+1 for cycle 41. Cycles 41 and 42 form the frame start of the first frame, with grst_n and arm_n low, and the first release edge G0 is cycle 43. Every frame lasts TINT+3 cycles.

| Event | Offset from G | TINT=256, MROW=5 | TINT=33000, MROW=10 |
| --- | --- | --- | --- |
| mantissa readout | 1 to 16*MROW | 1 to 80 | 1 to 160 |
| wr and clr after the readout | 16*MROW+1 | 81 | 161 |
| crst_n release of check k | R_k | 128, 192, 224 | 16500, 24750, 28875 |
| flag readout of check k | R_k to R_k+15 | | |
| wr and clr after the flag readout | R_k+16 | | |
| srst_n low | TINT-2 | 254 | 32998 |
| sh_n low, first half of the cycle | TINT | 256 | 33000 |
| frame start, grst_n and arm_n low | TINT+1, TINT+2 | 257, 258 | 33001, 33002 |

The windows from the crst_n releases to the shutter edge are TINT/2, TINT/4 and TINT/8 cycles, and the window from G to the shutter edge is TINT cycles.

Each check occupies the cycles around its release as follows.

| Offset from G | Outputs |
| --- | --- |
| R_k-6 to R_k-2 | boost |
| R_k-5 | srst_n low |
| R_k-4 to R_k-2 | cmp_en |
| R_k-3 | eval |
| R_k-1 | crst_n low, wr |
| R_k+r, r = 0 to 15 | rs[r], ld, smp, flag_en |
| R_k+16 | wr, clr |

A pixel whose flag reads 1 at check 1 gets exponent 0, and one that reads 0 gets exponent 1. At checks 2 and 3 a flag of 0 sets the exponent to 2 or 3, and a flag of 1 leaves it unchanged. The exponent is therefore the last check at which the pixel reset.

The mantissa readout reads row r at offsets 1 + r*MROW to (r+1)*MROW, with rs[r] and ld set and with exp_out and row showing the exponent and number of that row. smp is 1 in every cycle of the row except the last, in which mvalid is 1. row is 0 during the flag readouts, where rs[15:0] identifies the row.

The readout and its wr and clr cycle follow a transfer, so neither is present in the first frame after trim. The storage is written at every G+R_k-1 and cleared after every flag readout. If it must also be cleared before check 1 of the first frame, `transferred` can be removed from `mantissa_clear` in frame_sequencer.

## Co-simulation in ngspice

The following behaviour of d_cosim with Icarus was found in ngspice 45.

The ivlng shim (`ivlng.so`) keeps the value of every Verilog port in one 32-bit word, because it computes `1 << (bits-1)` in 32-bit arithmetic. With `output [46:0] out_vec` as a port of the image, out_vec[0] appeared on node o32, and ngspice hung at full CPU load as soon as any bit above 14 changed. column_control_dcosim therefore carries out_vec[46:32] on port out_hi and out_vec[31:0] on port out_lo. d_cosim lays the ports out in declaration order with the most significant bit first, so the deck line stays `actl [clk_d rstn_d flag_d] [o46 o45 ... o0] ctl` and out_vec[k] appears on node ok. Declaring out_lo ahead of out_hi breaks this order.

The adc_bridge must have in_low equal to in_high. Between the two thresholds the bridge gives UNKNOWN, which reaches Verilog as x. A clock edge that a time step lands inside then goes from 0 through x to 1, which Verilog sees as two rising edges, and the logic steps twice. This was observed with in_low = 0.4*vddh and in_high = 0.6*vddh, where a counter advanced by 2 on some edges. The decks use `.model a2d adc_bridge in_low={vddh/2} in_high={vddh/2}`.

The shim sets every input to 0 before time 0, so rst_n starts low and the reset values appear a few nanoseconds into the run. In the operating point and until the first output event, however, every output node is at 0 V, and the active-low outputs (arm_n, crst_n, srst_n, sh_n) are asserted for about 5 ns.

With `t_rise=3n` on the dac_bridge, the outputs cross vddh/2 between 2.5 ns and 5 ns after the clock input does. flag is taken at the rising clock edge, so the slicer must have settled by then.

`sim_args` is taken relative to the working folder of ngspice.

## Build and verification

`make rtl` builds two images, both with the top column_control_dcosim, so a parameter on them is overridden as `-Pcolumn_control_dcosim.TINT=...`.

| Image | TINT | MROW |
| --- | --- | --- |
| `build/rtl/column_control` | 256 | 5 |
| `build/rtl/column_control_real` | 33000 | 10 |

`make test-rtl` runs `tests/rtl/run.sh` in about 10 s and ends with the line "N passed, N failed". It runs:

- the testbench `tests/rtl/tb_column_control.sv` at bench timing, with replica trips 0, 1, 17, 30, 31 and 16, the trips 15 and 16 with a boundary flag, several frames with pixels that reset at every combination of checks, and an asynchronous reset in mid-frame
- the same testbench for one trim and one frame at real timing
- the parameter checks on three bad settings in Icarus and slang and on two good settings in Icarus
- `read_slang rtl/*.sv; hierarchy -top column_control; synth; check -assert` in Yosys at both timings

The testbench compares the whole out_vec with its own model (golden()) in every cycle, once with clk high and once with clk low. It also times the release edges in nanoseconds and checks the windows, the end of trim, the exponents at mvalid and that out_vec is never X or Z after reset has started. The decode uses 4-state compares, so X propagation stays visible. Outside read cycles the flag is random, so a sample at a wrong edge shows. With a boundary flag it is right only from the falling edge of the last read cycle to 1 ns after the sampling edge.

`python3 -m pytest tests/test_dcosim_order.py` takes under 10 s and needs pytest, NumPy, iverilog and ngspice with `ivlng.so`. It walks a single 1 over the 47 outputs of a probe image (`tests/cases/dcosim_order.sv`) in a deck wired like the column decks, and it shows that a node list written least significant bit first, or swapped inputs, fail the same check. It then runs the logic itself through `tests/cases/column_control_dcosim.cir` and checks the reset values, the trim code bit by bit, the end of trim, the first release edge, the crst_n releases and the half-cycle shutter at their times.

| Yosys result | TINT=256, MROW=5 | TINT=33000, MROW=10 |
| --- | --- | --- |
| cells | 588 | 794 |
| flip-flops | 112 | 120 |
| check -assert | passes | passes |

## Time precision

The logic's sources use `timescale 1us/100ns`. ngspice can evaluate the image at a trial time point and
then step back, and the Icarus shim accepts a step back of up to one tick of the precision. An output
therefore follows its clock edge by up to 100 ns in the benches, the same for every output.
