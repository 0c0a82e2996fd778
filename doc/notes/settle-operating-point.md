# Settle bench operating point

The bench sets each Cs with `.ic`. With sixteen pixels on the line and reltol 1e-4, the operating point failed at the slow corner in every stepping method. ngspice then fell back to a transient operating point, which drops the `.ic` levels, so every mantissa read returned the reset level. The pixels' decision latches were the cause: with arm_n high each latch has a metastable solution besides its two stable ones, and the solver settled some latches near 0.46 V or failed.

The bench now holds arm_n low for the first 0.5 us, as at a frame start. Every latch then has one operating point (the reset state), and the operating point converges at tt, slow and fast with the stored levels in place.

A global `rshunt=1e13` was tried first and rejected. It let the slow and fast operating points converge but not the typical one. It also pulled the node between the two stacked storage reset devices from near vddh to near ground (0.13 V in a single pixel at tt), so the upper device no longer sat at zero drain voltage and could drain Cs.

The settling error is about 0.04 mV at tt and slow. At the fast corner it reads 1.9 mV, and that is droop, not settling. The rising edge of srst_n lifts a kept flag's Cs about 20 mV above vddh, and the storage reset stack then leaks it back at about 10 pA, which moves Cs by 4.5 mV and the line by 1.9 mV over the 36 us between the two samples of the kept read. The specification judges this row at the slow corner only, where the droop is negligible.

signoff reads a figure as small as 0.04 mV as one printed without its unit prefix, so the settle bench needs `as_printed = ["error_mv"]` in its `[[bench]]` entry.
