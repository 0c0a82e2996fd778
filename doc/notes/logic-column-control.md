# Column control logic

The column control logic sequences the column slice from a single clock. After reset it trims the 5-bit rail DAC code by successive approximation on the flag of the replica, and then it runs frames without end. Every frame contains a global reset, three conditional-reset checks whose flags give each pixel a two-bit exponent, the mantissa readout of the previous frame and a shutter. The logic is synthesisable SystemVerilog in `rtl/`. In the benches its next-state logic runs inside ngspice as an Icarus image through the XSPICE d_cosim model (`simulation="ivlng"`), and its output registers are XSPICE d_dff models on the bench clock.

| Module | File | Function |
| --- | --- | --- |
| column_control | `rtl/column_control.sv` | top for synthesis, the 47 output registers |
| column_logic | `rtl/column_logic.sv` | next value of every output, shared by both tops |
| trim_search | `rtl/trim_search.sv` | trim of the 5-bit rail DAC code, done at cycle 37 |
| frame_sequencer | `rtl/frame_sequencer.sv` | frame loop, the 16 exponent registers and the parameter checks |
| column_control_dcosim | `rtl/cosim/column_control_dcosim.sv` | top of the Icarus image, not synthesised |
| output registers | `rtl/cosim/column_control_dcosim.inc` | d_dff registers, flag flip-flop and image instance for the decks |

The files in `rtl/cosim/` are placed outside `rtl/*.sv` so that synthesis never reads them.

## Parameters

| Parameter | Bench timing | Real timing | Meaning |
| --- | --- | --- | --- |
| TINT | 256 | 33000 | cycles from the release edge G to the shutter's close |
| MROW | 5 | 10 | cycles per row in the mantissa readout |

The bench timing values are the defaults. Check k releases crst_n at offset R_k = TINT - (TINT >> k) from G. Elaboration stops in Icarus and in slang, with a message that begins with `column_control: `, unless all of these hold:

- 16*MROW + 2 < TINT/2 - 5
- MROW >= 1
- R1 + 16 < R2 - 6, R2 + 16 < R3 - 6 and R3 + 16 < TINT - 3, which needs TINT/8 to exceed about 22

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
| 45 | grst_n | 0, released at cycle 43 |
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

## Operation

Cycle n begins at the nth rising edge after rst_n is released, and the first of these edges is edge 0. Every output, sh_n included, is a register loaded at the rising clock edge with an asynchronous reset. column_logic gives the value that each register loads at the coming edge (out_next), and column_control registers it for synthesis.

Both sequencers count the cycle that the coming edge will start. trim_search counts cycles 0 to 41 and holds at 41, and frame_sequencer counts the offset from the release edge G, from 0 to TINT+2. The values of that cycle are decoded from the count, so an event at cycle n is a register loaded at edge n. A flag decides at the edge that ends its read cycle. In the synthesised logic flag is taken at that edge, and in the benches it is the value that the falling-edge flip-flop took in the middle of the read cycle (see "Co-simulation in ngspice").

### Trim

The code is 10000 after reset. Cycle 1 only forces and arms the replica (boost, grst_rep_n, frc and arm_n). Bit b is then tried in the seven cycles that begin at cycle 2 + 7(4 - b), so bit 4 is tried first and bit 0 ends at cycle 36. boost and grst_rep_n are 1 in cycles 1 to 36. The trial bit is set in phase 0 and stays set unless the flag of phase 6 is 0, which means the replica reset.

| Phase | Outputs |
| --- | --- |
| 0 | trial bit set, srst_n low |
| 1 | cmp_en |
| 2 | cmp_en, eval |
| 3 | cmp_en |
| 4 | wr |
| 5 | rs_rep, ld_rep, sel, smp, flag_en, and frc with arm_n low for bits 4 to 1 |
| 6 | rs_rep, ld_rep, sel, smp, flag_en |

frc and arm are 1 in cycle 1 and in the first read cycle of every step but the last, so frc ends two cycles before the next wake and the latch is set while pd is held. The replica's force switch opens slowly to spare pd its channel charge, and it must be off before the wake lifts pd, so that the replica decides with a floating pd as an array pixel does. The storage reset of phase 0 then reaches pd after the release, as it does before an array check (notes "Force switch still closed at the wake", "Force switch kick on the replica" and "Replica and array kicks on the extracted pixel").

The result is the largest code for which the replica keeps its charge. trim_done rises and boost and grst_rep_n fall at edge 37. The first frame still starts at cycle 41, so the frame benches keep their timing.

### Frames

frame_sequencer starts at edge 40 and loads offset TINT+1 for cycle 41. Cycles 41 and 42 form the frame start of the first frame, with grst_n and arm_n low, and the first release edge G0 is cycle 43. Every frame lasts TINT+3 cycles.

| Event | Offset from G | TINT=256, MROW=5 | TINT=33000, MROW=10 |
| --- | --- | --- | --- |
| mantissa readout | 1 to 16*MROW | 1 to 80 | 1 to 160 |
| wr and clr after the readout | 16*MROW+1 | 81 | 161 |
| crst_n release of check k | R_k | 128, 192, 224 | 16500, 24750, 28875 |
| flag readout of check k | R_k to R_k+15 | | |
| wr and clr after the flag readout, with eval at check 3 | R_k+16 | | |
| srst_n low | TINT-3 | 253 | 32997 |
| sh_n low, one whole cycle | TINT-1 | 255 | 32999 |
| shutter close, sh_n high | TINT | 256 | 33000 |
| frame start, grst_n and arm_n low | TINT+1, TINT+2 | 257, 258 | 33001, 33002 |

The windows from the crst_n releases to the shutter's close are TINT/2, TINT/4 and TINT/8 cycles, and the window from G to the shutter's close is TINT cycles. The shutter is one whole cycle that ends at edge G+TINT, so the release and the close are both rising edges of the same clock.

Each check occupies the cycles around its release as follows.

| Offset from G | Outputs |
| --- | --- |
| R_k-6 to R_k-2 | boost |
| R_k-5 | srst_n low |
| R_k-4 to R_k-2 | cmp_en |
| R_k-3 | eval |
| R_k-1 | crst_n low, wr |
| R_k+r, r = 0 to 15 | rs[r], ld, smp, flag_en |
| R_k+16 | wr, clr, and eval at check 3 |

eval with clr clears every pixel's latch. It comes once a frame, with check 3's clear of Cs, so that no pixel reaches the transfer with its latch-driven reset device still on pd.

A pixel whose flag reads 1 at check 1 gets exponent 0, and one that reads 0 gets exponent 1. At checks 2 and 3 a flag of 0 sets the exponent to 2 or 3, and a flag of 1 leaves it unchanged. The exponent is therefore the last check at which the pixel reset.

The mantissa readout reads row r at offsets 1 + r*MROW to (r+1)*MROW, with rs[r] and ld set and with exp_out and row showing the exponent and number of that row. smp is 1 in every cycle of the row except the last, in which mvalid is 1. row is 0 during the flag readouts, where rs[15:0] identifies the row.

The readout and its wr and clr cycle follow a transfer, so neither is present in the first frame after trim. The storage is written at every G+R_k-1 and cleared after every flag readout. If it must also be cleared before check 1 of the first frame, `transferred` can be removed from `mantissa_clear` in frame_sequencer.

## Co-simulation in ngspice

The decks include `rtl/cosim/column_control_dcosim.inc`. It holds the 47 output registers as d_dff models on the digital bench clock dclk, reset by rst_n to the reset values above, and the image, which runs on dclk and rst_n delayed by 100 ns through d_buffer models. The image's outputs therefore change 100 to 200 ns after an edge and never at one, and every control line changes at its clock edge whatever the analog time step (note "Control edges off the clock grid"). The registers hold the reset values from the operating point on.

flag reaches the image through a d_dff that samples it at the falling clock edge, so that no analog crossing sends the shim an event (note "Time reversal in the Icarus shim"). The image uses it at its own edge 100 ns after the rising edge that ends the read cycle, so the slicer must have settled by the middle of the read cycle in the benches.

The following behaviour of d_cosim with Icarus was found in ngspice 45.

The ivlng shim (`ivlng.so`) keeps the value of every Verilog port in one 32-bit word, because it computes `1 << (bits-1)` in 32-bit arithmetic. With a 47-bit output port, bit 0 appeared on node o32, and ngspice hung at full CPU load as soon as any bit above 14 changed. column_control_dcosim therefore carries out_next[46:32] on port out_hi and out_next[31:0] on port out_lo. d_cosim lays the ports out in declaration order with the most significant bit first, so the node list in the .inc runs from boost (bit 46) to row0 (bit 0). Declaring out_lo ahead of out_hi breaks this order.

An adc_bridge must have in_low equal to in_high. Between the two thresholds the bridge gives UNKNOWN, which reaches Verilog as x, and an edge that a time step lands inside goes from 0 through x to 1, which Verilog sees as two rising edges. This was observed with in_low = 0.4*vddh and in_high = 0.6*vddh on the clock, where a counter advanced by 2 on some edges. The clock is now a digital d_osc (note "Frame bench run time"), and the bridge for rst_n and flag uses `in_low={vdd/2} in_high={vdd/2}`.

`sim_args` is taken relative to the working folder of ngspice.

## Build and verification

`make rtl` builds two images, both with the top column_control_dcosim, so a parameter on them is overridden as `-Pcolumn_control_dcosim.TINT=...`.

| Image | TINT | MROW |
| --- | --- | --- |
| `build/rtl/column_control` | 256 | 5 |
| `build/rtl/column_control_real` | 33000 | 10 |

`make test-rtl` runs `tests/rtl/run.sh`, which ends with the line "N passed, N failed". It runs:

- the testbench `tests/rtl/tb_column_control.sv` at bench timing, with replica trips 0, 1, 17, 30, 31 and 16, the trips 15 and 16 with a boundary flag, several frames with pixels that reset at every combination of checks, and an asynchronous reset in mid-frame
- the same testbench for one trim and one frame at real timing
- the parameter checks on three bad settings in Icarus and slang and on two good settings in Icarus
- `read_slang rtl/*.sv; hierarchy -top column_control; synth; check -assert` in Yosys at both timings

The testbench compares the whole out_vec of column_control with its own model (golden()) in every cycle, once with clk high and once with clk low, and it compares the image, run as the decks run it and registered on clk, with out_vec at the same times. It also times the release edges, checks the windows, the end of trim, the force cycles, the latch-clearing eval, the exponents at mvalid, and that out_vec is never X or Z after reset has started. The decode uses 4-state compares, so X propagation stays visible. Outside read cycles the flag is random, so a sample at a wrong edge shows. With a boundary flag it is right only from the falling edge of the last read cycle to 1 ns after the sampling edge.

`python3 -m pytest tests/test_dcosim_order.py` needs pytest, NumPy, iverilog and ngspice with `ivlng.so`. It walks a single 1 over the 47 outputs of a probe image (`tests/cases/dcosim_order.sv`) in a deck wired like the column decks, and it shows that a node list written least significant bit first, or swapped inputs, fail the same check. It then runs the logic itself through `tests/cases/column_control_dcosim.cir` at two maximum time steps and checks that every output edge sits on the clock grid, and it checks the reset values, the trim, the first release edge, the crst_n releases, the clears and the shutter at their times.

## Time precision

The logic's sources use `timescale 1us/100ns`, because the Icarus shim can not follow ngspice back by more than one tick of the precision (note "Time reversal in the Icarus shim"). The image's outputs land on that grid, 100 to 200 ns after an edge, and the registers in XSPICE put every control edge back on the clock edge.
