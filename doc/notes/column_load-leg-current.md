# Column load leg current

Each leg is two copies of the reference unit in series, twelve in parallel in each place (`m=12` of `w=4u l=2u`, spice/column_load.spice). The legs must stay made of units. A single `w=24u l=2u` device at the same gate voltage carried 5.4 uA instead of 1.5 uA at the typical corner, because the narrow unit has a higher threshold than a wide device, and a single longer device in place of the stack moves by nearly a factor of two between the slow and fast corners (note "Readout linearity").

In weak inversion a leg's current rises with its drain voltage through drain-induced barrier lowering. The first legs, six single units (`m=6`), carried 1.34 uA with the line at 0.1 V and 2.44 uA at 1.0 V (typical), although they matched the reference's 1.5 uA with the drain at nbias. The knee figure of the column_blocks bench is therefore taken against the current at the reference's own drain voltage, not against the current at 1.0 V, which would have placed the knee near 0.76 V and hidden the saturation that the readout relies on. That rise also compressed dim mantissas against bright ones, and the stack now cuts it from 70 % to 29 % per volt (tt). The stacked leg carries 1.30 uA at 0.1 V and 1.73 uA at 1.0 V (column_blocks, tt), and its source switch is sized for 1 mV at the 1.9 uA it draws with the line at 1 V.

When the line steps, the legs' gate-drain capacitance kicks nbias. With the six-unit legs the kick was about 15 mV, the reference pulled it back within about 200 ns, and a tail of a few tenths of a millivolt remained for some microseconds at the fast corner, which showed as a 0.3 mV mantissa settling error there. The stacked legs put four times the gate area on nbias, and in column_blocks at fast the first dark read 4 us after the flag rows sits 0.92 mV below its settled value, against 0.34 mV with the six-unit legs. Reads that follow each other with ld held on settle within 0.015 mV, as the mantissa readout of a frame does. The trim buffer mirrors from the same node, so its bias sees the same kick at the start of every row.
