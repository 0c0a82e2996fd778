# Frame bench step control

The frame bench runs its dark and lit frames as two ngspice processes side by side, each after its own trim.
Each process runs on one core with the settings below, and prints ngspice's `rusage` counts at the end of
its log. `FRAME_STOP_US` cuts the run short for profiling, and the figures then fail.

| Setting | Value | Reason |
|---|---|---|
| method | gear | trap moved a flag by 2.3 mV |
| reltol | 1e-4 | 1e-3 flipped a trim bit |
| xtrtol | 7 | XSPICE forces trtol to 1 and ignores the option |
| maximum step | 50 ns | the runs at tt, slow and fast finish with it (see below) |

## Where the time goes

At tt a frame takes about 15,000 accepted and 2,300 rejected time points and 3.5 Newton iterations an
accepted point. The device load, almost all of it PSP, takes three quarters of the transient and the matrix
factor about a seventh. The operating point takes another 55 s, because the direct, gmin and source stepping
attempts all fail before the transient ramp finds it. The points of the lit run at tt fall as follows.

| Part of the frame | Points |
|---|---|
| 218 clock cycles in which no control line changes, 20 points each at the step limit | 4,300 |
| first 8 ns after a register edge in the 173 cycles with control changes, where the rails, comparators and rows respond | 5,000 |
| restarts at 0.33 ns after an analog step is backed up to an output change of the image | about 700 |
| rest of those 173 cycles | 5,200 |

The restarts come from d_cosim. With its default delay of 1 ns, every analog step that crosses an output
change of the image is backed up to it.

## Time step too small

A Verilog-A probe that prints its node voltages at every evaluation traced the stops at 243.5 us (fast) and
25.5 us (slow). Both sit on a register edge, which is a breakpoint. The point on the edge converges in two
iterations, the probe reads finite voltages in both and the point is written out with finite values, but the
first iteration of the next step (0.3 ns later) reads NaN in every node. The NaN therefore comes from the
last solve on the edge or from what ngspice does between the two points, and the convergence tests, which
compare with a tolerance, let it through. Every retry starts from it, and the step is cut down to about
1e-19 s. ngspice 45 then names the photodiode junction of pixel 0 (`d.xdut.xpix0.xdpd.d1`), the last native
device that it checked. The device or step that produces the NaN is not isolated, and this ngspice can not
name a PSP instance.

The failure strikes about one register edge in a few hundred, and which one depends on the whole
trajectory of the run. It also occurs with the 50 ns limit. In the table, optran stands for the operating
point from `optran 0 0 0 100n 10u 0` alone and delay for a d_cosim delay of 300 ns.

| Run | Maximum step | Other changes | Stop |
|---|---|---|---|
| dark, fast | 100 ns | none | 185.5 us, check 1 readout |
| dark, fast | 100 ns | abstol 1e-11 | 180.5 us, check 1 readout |
| dark, fast | 200 ns | chgtol 1e-13, optran, delay | 243.5 us, check 2 readout |
| dark, fast | 200 ns | KLU, optran, delay | 247.5 us, check 2 readout |
| dark, slow | 50 ns | optran, delay | 25.5 us, trim, 1.3 ns after the previous point |
| dark, fast | 200 ns | optran, delay, breakpoint 50 ns before every clock edge | none |
| lit, tt | 200 ns | chgtol 1e-13, optran, delay | none |

The 50 ns runs of the committed bench finish at every corner, but a change that moves any time point can
make one of them stop, so each change to the deck must be run at tt, slow and fast.

## Measured and not used

Every row was run at tt unless stated, and compared with the 50 ns run of the committed bench.

| Change | Effect |
|---|---|
| optran and delay | 5 % fewer points and 45 s less, held levels within 0.03 mV at tt and fast, fast in 11.7 instead of 15.6 minutes, but the slow run stopped |
| bridge edges of 10 ns instead of 3 ns | no fewer iterations in the trim window |
| chgtol 1e-13 with optran and delay | 23 % fewer points and 28 % fewer iterations than optran and delay alone, but lit levels moved up to 0.25 mV and exp3_excess by 0.10 % |
| xtrtol 20 | 22 % fewer iterations in the trim window, not checked on the figures |
| 200 ns limit with chgtol 1e-13, optran and delay | lit run in 6.4 minutes, but lit levels moved up to 1.06 mV |
| 200 ns limit with optran, delay and a breakpoint 50 ns before every clock edge | 30 % fewer points and 17 % fewer iterations in the dark run at fast, not checked on the figures |

## Second maximum step

In the clean-clone run of the merged sleeping rail DAC and drawn pixel, the dark frame at slow stopped with
a time step too small at 6.502 us, on a register edge during the search. Until the device that returns the
NaN is found, the bench runs a stopped frame once more at a 40 ns maximum step, which moves every time point
after the operating point, and prints that it did. A run that stops at both steps fails the bench.

## After the pivot threshold

With Sparse's pivot threshold at 1e-22 (slow corner pivots note) the frame at tt was run once at a 200 ns
maximum step, falling back to 100 ns, on the commit titled "Crossings: the rail DAC at the eight
crossings; datasheet table and plot generator". The dark frame finished at 200 ns with 11,936 time points
against about 17,500 at 50 ns. The lit frame stopped with a time step too small at 6.502 us at 200 ns and at
169.502 us at 100 ns, both 2 ns after a falling clock edge, where the flag flip-flop samples, and ngspice
named pixel 0's photodiode junction both times. The bench keeps its 50 ns and 40 ns steps.

In the clean-clone run of the commit titled "Datasheet and README: per-pixel dark subtraction, and the trim
holds where it ran", the lit frame at tt stopped at 27.502 us at the 50 ns step, during the search and 2 ns
after a falling clock edge. ngspice named pixel 0's photodiode junction. The repeat at 40 ns finished, and
every figure matched the earlier clean-clone runs.
