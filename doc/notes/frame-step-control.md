# Frame bench step control

The frame bench runs its dark and lit frames as two ngspice processes side by side, each after its own trim,
with `set xtrtol=7` (XSPICE forces trtol to 1 and ignores the option) and a 100 ns maximum step. A lit run at
tt with a 200 ns maximum step stopped with a time step too small at 183.5 us, and again at 233.5 us with the
default xtrtol, each time 2 ns after a falling clock edge, where the flag flip-flop hands a new value to the
Icarus image. The image rounds that event up to its next 100 ns tick and reports its time as ahead of
ngspice's until ngspice catches up. A 1 ps time precision in the image only turned the messages into time
reversals in the shim. With the 100 ns maximum step the same lit run finished (9.7 minutes at tt, one core).
