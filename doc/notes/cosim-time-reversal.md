# Time reversal in the Icarus shim

Frame runs printed "time reversal in Icarus Shim VPI" a few times per frame, each at a clock edge where the
logic's outputs changed. ngspice had evaluated the logic at a trial time point, then rejected the point and
stepped back by about 17 ns, which the shim can not follow. The shim tolerates a step back of one tick of
the image's time precision, so the logic's sources now use a precision of 100 ns (`timescale 1us/100ns`),
and an output may follow its clock edge by one tick. Every window still starts and ends on the same grid.
The flag also reaches the logic through an XSPICE flip-flop that samples it at the falling clock edge, so
that no analog crossing ever sends the shim an event.
