# Control edges off the clock grid

The Icarus image used to drive the control lines straight from its output registers. The ivlng shim lands
every output on the image's 100 ns time precision, 0 to 100 ns after its clock edge depending on where the
analog time points fall, so the frame bench read window_0 as 256.0275 us at fast against 256 us within
10 ns, and a change of step control moved edges by up to 100 ns.

The output registers now sit in XSPICE. The image (rtl/cosim/column_control_dcosim.sv) gives the value that
each register loads at the coming edge, from the same next-state logic (rtl/column_logic.sv) that
column_control registers for synthesis. rtl/cosim/column_control_dcosim.inc holds 47 d_dff registers
on the bench's clock dclk, reset by rst_n to the values of column_control's reset, and runs the image on
dclk and rst_n delayed by 100 ns through d_buffer. The image's outputs therefore change 100 to 200 ns
after an edge and never at one, and the image and the registers count the same first edge wherever
rst_n is released. The flag still reaches the image through the falling-edge flip-flop, and the image
samples it 100 ns after the rising edge that ends its read cycle, so every flag is used in the same
cycle as before.

| Run (tests/cases/column_control_dcosim.cir, logic only) | Max step | Output edges | After the clock edge |
| --- | --- | --- | --- |
| every output on a 2 kOhm, 80 fF line | 5 ns, 50 ns, 200 ns, 1 us | 294 | 3.500 ns within 0.5 ps |

The 3.5 ns are the clock's own 1 ns, the register's 1 ns and half of the bridge's 3 ns ramp. The windows
from grst_n and the three crst_n releases to the shutter's close read 256, 128, 64 and 32 us within
0.01 ns at every max step. The frame bench was not run.

A dac_bridge whose output drives no analog load can be stepped over in one time step, so its ramp
spans up to 5 ns and its crossing reads up to 1 ns late. An earlier version of the deck, with line loads
on 7 of the 47 outputs, showed this on the unloaded ones. Every control line of the column decks drives
a line load, and tests/test_dcosim_order.py loads every output.
