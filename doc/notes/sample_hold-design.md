# Sample-and-hold and flag slicer

Transmission gates select col (sel = 0) or col_rep (sel = 1) onto colout, and a third gate tracks colout onto the hold capacitor at vout while smp = 1. All three are long lv pairs (`w=1.01u l=1u`, NMOS and PMOS alike), whose series resistance stays under 40 kOhm from 0.2 V to 1.1 V at the slow corner. The complements sel_n and smp_n come from minimum lv inverters on vdd. The hold capacitor is a 0.5 pF cap_cmim (18.2 um square). With the 50 fF of the next stage it gives a time constant of about 40 ns through two gates at the slow corner.

The flag slicer turns vout into flag (1 = kept flag, 0 = reset flag) while flag_en = 1. A skewed inverter trips midway between the two flag levels because its pull-up hangs from a diode-connected PMOS, so the trip follows vdd and the PMOS threshold as the kept level follows vddh and the follower's threshold (see the note "Flag slicer trip"). While flag_en = 0 a footer opens the inverter and a PMOS parks its output high, so flag is 0 and only leakage flows, whatever vout holds.

| Pin | Level | Function |
| --- | --- | --- |
| col, col_rep | analog | column lines, each with its load leg |
| sel | vdd | 0 selects col, 1 selects col_rep |
| smp | vdd | 1 tracks, 0 holds |
| flag_en | vdd | 1 enables the slicer, for flag reads only |
| vout | analog | held column output, loaded with 50 fF |
| flag | vdd | 1 = kept flag, 0 = reset flag |
| vdd, vss | supply | |

The column_blocks bench reads six flag rows of 1 us and four mantissa rows with a follower like the pixel's on each line. flag_ok is 1 when every flag row reads right 0.9 us after row select, with each line starting at the other flag level. The mantissa error is the largest difference between vout 4 us after row select and the end of a 40 us read of the same level.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| slicer trip (V) | 0.386 | 0.337 | 0.499 |
| kept flag on vout (V) | 0.819 | 0.636 | 1.003 |
| reset flag on vout (V) | 0.000 | 0.000 | 0.000 |
| trip position between the levels | 0.47 | 0.53 | 0.50 |
| flag_ok | 1 | 1 | 1 |
| mantissa error at 4 us (mV) | 0.04 | 0.00 | 0.34 |
| hold step (mV) | -4.1 | -4.0 | -2.8 |
| supply current, slicer disabled (nA) | 1.1 | 0.13 | 11.6 |

A flag crosses the trip within 0.3 us of row select at every corner, which leaves most of the 1 us cycle as margin.
