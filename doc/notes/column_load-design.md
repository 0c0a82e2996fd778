# Column load

The column load is an NMOS mirror without cascode. The reference is one diode-connected unit (`sg13_lv_nmos w=4u l=2u`) fed with 0.25 uA at ibias, where it works in weak inversion at a gm/ID of about 28. Each line has a leg of six such units, so it sinks 1.5 uA with its drain at the reference's own drain voltage. The leg sits directly on its line, so no load current flows through the multiplexer of the sample-and-hold.

A leg is switched by a short NMOS in its source (ld for col, ld_rep for col_rep, 1 = on). The gates of the legs stay on nbias, so turning a leg on does not have to recharge its 48 um2 of gate from the reference. The switch drops about 1 mV, and a leg that is off carries only leakage.

ibias and nbias are one net. Both names are pins because the trim buffer mirrors from nbias with the same unit.

| Pin | Level | Function |
| --- | --- | --- |
| col, col_rep | analog | array and replica column lines |
| ld, ld_rep | vdd | leg enables, 1 = on |
| ibias | current | 0.25 uA reference input |
| nbias | analog | mirror gate, the same net as ibias |
| vdd, vss | supply | vdd is not used inside |

The column_blocks bench measures the leg against a forced line, with the knee taken as the lowest line voltage at which the leg still carries 90% of the current it carries with its drain at nbias.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| leg current at 0.1 V (uA) | 1.34 | 1.25 | 1.44 |
| leg current at 1.0 V (uA) | 2.44 | 2.35 | 2.53 |
| knee (V) | 0.094 | 0.144 | 0.074 |
| leg off at 1.0 V (nA) | 0.03 | 0.001 | 0.86 |

The rise from 0.1 V to 1.0 V is drain-induced barrier lowering, not a loss of saturation (see the note "Column load leg current").
