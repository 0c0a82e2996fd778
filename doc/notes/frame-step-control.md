# Frame bench step control

The frame bench runs its dark and lit frames as two ngspice processes side by side, each after its own trim,
with `set xtrtol=7` (XSPICE forces trtol to 1 and ignores the option) and a 50 ns maximum step. With a
200 ns maximum step the lit run at tt stopped with a time step too small at 183.5 us, and with 100 ns the
dark run at fast stopped the same way at 245.5 us, in both cases at a rising clock edge during the flag
readout of a check, with ngspice naming the photodiode junction of pixel 0. A larger Newton iteration limit
(itl4=100) and a flag flip-flop delayed onto the image's 100 ns grid did not help. The same dark run at fast
finished with the 50 ns step in 13.1 minutes on one core.
