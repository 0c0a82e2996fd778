# Frame bench step control

The frame bench runs its dark and lit frames as two ngspice processes side by side, each after its own trim.
Each process runs on one core with the settings below.

| Setting | Value | Reason |
|---|---|---|
| method | gear | trap moved a flag by 2.3 mV |
| reltol | 1e-4 | 1e-3 flipped a trim bit |
| xtrtol | 7 | XSPICE forces trtol to 1 and ignores the option |
| maximum step | 50 ns | a longer step stops the run (see below) |
| operating point | `optran 0 0 0 100n 10u 0` | the direct, gmin and source stepping attempts all fail and took about 55 s |
| d_cosim delay | 300 ns | the default 1 ns backs up every analog step that crosses an output change of the image |

The image's outputs feed only the output registers, which load them at the next clock edge, so the 300 ns
delay still lands them at least 500 ns ahead of it. The operating point from the transient ramp leaves the
floating Cs and sm nodes at other levels than the failed stepping did (for example sm at 1.80 V instead of
1.24 V), and every one of them is reset before it is read.

## Where the time goes

At tt a frame takes about 14,500 accepted and 2,300 rejected time points and 3.5 Newton iterations an
accepted point. The device load, almost all of it PSP, takes three quarters of the time and the matrix
factor about a seventh. In the 50 ns baseline the points fell as follows (lit run, tt).

| Part of the frame | Points |
|---|---|
| 218 clock cycles in which no control line changes, 20 points each at the step limit | 4,300 |
| first 8 ns after a register edge in the 173 cycles with control changes, where the rails, comparators and rows respond | 5,000 |
| rest of those 173 cycles | 5,200 |
| restarts at 0.33 ns after a step backed up to an output change of the image (before the 300 ns delay) | about 700 |

## Time step too small above 50 ns

With a 100 ns or 200 ns limit, dark runs at fast stopped at 180.5, 185.5, 243.5 and 247.5 us, always at the
register edge of a row in a check's flag readout, and the point before the edge lay 85 ns and 184 ns back
in the two runs traced. A Verilog-A probe that prints its node voltages at every evaluation shows the
sequence. The point on the edge converges in two iterations with finite voltages, but the first iteration of
the next step (0.3 ns) already reads NaN in every node. The last solve on the edge must therefore have
returned NaN, which the convergence tests do not catch. Every retry starts from it, so the step is cut down to
2.5e-19 s. ngspice 45 then names the photodiode junction of pixel 0 (`d.xdut.xpix0.xdpd.d1`), the last
native device that it checked. The device that first returns NaN is not isolated, and this ngspice can not
name a PSP instance.

The failure needs a long step onto the edge. A dark run at fast with a 200 ns limit and a bench-only
breakpoint 50 ns before every clock edge finished, with 30 % fewer points and 17 % fewer iterations than the
50 ns run. An abstol of 1e-11, KLU (whose operating point now converges through the transient ramp) and an
iteration limit of 100 did not help.

## Measured and not used

| Change | Effect |
|---|---|
| bridge edges of 10 ns instead of 3 ns | no fewer points (trim window) |
| chgtol 1e-13 | 23 % fewer points, but lit levels moved up to 0.25 mV and exp3_excess by 0.10 % (tt) |
| xtrtol 20 | 22 % fewer iterations in the trim window, not checked on the figures |
| 200 ns limit with chgtol 1e-13 | lit run at tt in 6.4 minutes, but lit levels moved up to 1.06 mV |
