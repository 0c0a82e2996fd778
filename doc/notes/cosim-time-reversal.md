# Time reversal in the Icarus shim

The logic's image runs in ngspice through d_cosim on the bench clock delayed by 100 ns, and it gives the next
values of the d_dff output registers that sit on the clock itself (rtl/cosim/column_control_dcosim.inc). The
logic's sources use a time precision of 100 ns (`timescale 1us/100ns`). The flag reaches the image only
through a d_dff that samples it at the falling clock edge, so no analog crossing sends the shim an event.

## Failure

Frame runs printed "time reversal in Icarus Shim VPI" a few times per frame, each at a clock edge where the
logic's outputs changed. The image then drove the control lines straight from its own registers. ngspice had
evaluated the logic at a trial time point, then rejected the point and stepped back by about 17 ns, which the
shim can not follow.

## Fix

The shim tolerates a step back of one tick of the image's time precision, so the precision was raised to
100 ns, and flag was routed through the falling-edge flip-flop.

An output of the image then followed its clock edge by up to one tick, depending on where the analog time
points fell, and the frame bench read window_0 as 256.0275 us at fast. The output registers were therefore
moved into XSPICE. The image's outputs now change 100 to 200 ns after an edge and never at one, and every
control line changes at its clock edge (note "Control edges off the clock grid").
