# Column load leg current

Each leg is built from six copies of the reference unit (`m=6` of `w=4u l=2u`). A single `w=24u l=2u` device at the same gate voltage carried 5.4 uA instead of 1.5 uA at the typical corner, because the narrow unit has a higher threshold than a wide device. The legs must therefore stay made of units.

In weak inversion the leg's current rises with its drain voltage through drain-induced barrier lowering. It carries 1.34 uA with the line at 0.1 V and 2.44 uA at 1.0 V (typical), although it matches the reference's 1.5 uA with its drain at nbias. The knee figure of the column_blocks bench is therefore taken against the current at the reference's own drain voltage, not against the current at 1.0 V, which would place the knee near 0.76 V and hide the saturation that the readout relies on. The source switch is sized for 1 mV at the 2.5 uA drawn with the line at 1 V.

When the line steps, the legs' gate-drain capacitance kicks nbias by about 15 mV. The reference pulls it back within about 200 ns, but a tail of a few tenths of a millivolt remains for some microseconds at the fast corner, which shows as a 0.3 mV mantissa settling error there. The trim buffer mirrors from the same node, so its bias sees the same kick at the start of every row.
