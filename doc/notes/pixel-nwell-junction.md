# Photodiode n-well junction

pd is the n-well around the dpantenna's p+ anode, so the well's own junction to the substrate sits on pd
beside the dpantenna. The netlist does not yet carry it. The kit has no device for a plain n-well to
substrate junction. Its nearest model is ddnwpsub, the outer junction of the isolation box, and Magic's
extraction for the kit neither recognises such a device nor computes n-well capacitance (its tech file lists
well capacitance as not yet known).

An operating-point and small-signal deck with ddnwpsub of 7.5 um by 7.5 um, the well that a 6.5 um
dpantenna needs, gave 18.8 fF at 0.6 V (tt), against 29 fF for the dpantenna itself, and 0.40 pA of reverse
current at fast and 70 C, against 1.5 fA for the dpantenna and 43 fA for all the switches on pd.

Adding the junction is therefore a design change, not a netlist detail. It raises Cpd from about 32 fF to
about 50 fF, which lowers the swing that the trim and the frame were sized for, unless the dpantenna shrinks
to about 5 um by 5 um. At 70 C it is the largest dark current on pd, about 13 fC in a 33 ms frame against
4.5 fC of signal in the dimmest pixel. Dark subtraction removes it from pixels that share the dark frame's
exposure, but an EXP 0 pixel collects an eighth of what is subtracted. The change, and an instance of the
junction in every parent and bench that holds a pixel (LVS can not match a device that the extraction does
not see), stays open on the pending list as pixel_dantenna.
