# Column load

The column load is an NMOS mirror. The reference is one diode-connected unit (`sg13_lv_nmos w=4u l=2u`) fed with 0.25 uA at ibias, where it works in weak inversion. Each line has a leg of two such units in series, twelve in parallel in each place (`m=12`), and the leg sits directly on its line, so no load current flows through the multiplexer of the sample-and-hold. Two units in series carry about half of one unit's current, so each place needs twice the units for the 1.5 uA that the leg is sized for. The lower unit holds the upper one's source, which cuts the leg's rise with its line from 70 % to 29 % per volt (tt). The leg is built from reference units rather than one longer device, so that it keeps the mirror ratio at every corner (note "Column load leg current").

A leg is switched by a short NMOS in its source (ld for col, ld_rep for col_rep, 1 = on), 1.43/0.13 um for a 1 mV drop at the 1.9 uA that the leg draws with its line at 1 V. The gates of the legs stay on nbias, so turning a leg on does not have to recharge its gate area from the reference. A leg that is off carries only leakage.

ibias and nbias are one net. Both names are pins because the trim buffer mirrors from nbias with the same unit.

| Pin | Level | Function |
| --- | --- | --- |
| col, col_rep | analog | array and replica column lines |
| ld, ld_rep | vdd | leg enables, 1 = on |
| ibias | current | 0.25 uA reference input |
| nbias | analog | mirror gate, the same net as ibias |
| vdd, vss | supply | vdd is not used inside |

The column_blocks bench measures the leg against a forced line, with the knee taken as the lowest line voltage at which the leg still carries 90% of the current it carries with its drain at nbias. The figures below are from the note "Readout linearity", on the stacked legs.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| leg current at 0.1 V (uA) | 1.30 | 1.22 | 1.40 |
| leg current at 1.0 V (uA) | 1.73 | 1.62 | 1.87 |
| knee (V) | 0.078 | 0.086 | 0.071 |

The rise from 0.1 V to 1.0 V is drain-induced barrier lowering, not a loss of saturation. The stacked legs put four times the gate area of the earlier six-unit legs on nbias, so nbias recovers more slowly from the kicks of the legs switching and of the line's steps.
