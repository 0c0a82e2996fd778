# Flag slicer trip

The first slicer was an inverter skewed towards its NMOS (2 um wide against a narrow, long PMOS). Its trip follows the NMOS threshold, which falls from the slow to the fast corner, while the kept flag level rises from 0.64 V to 1.0 V with vddh and the follower's threshold. The trip sat at 0.40 V at slow and 0.28 V at fast, against midpoints of about 0.32 V and 0.50 V.

The fix is a diode-connected PMOS (xslice_drop) between vdd and the slicer's pull-up. The trip then moves with vdd minus two PMOS thresholds, in the same direction as the kept flag. The devices were placed by sweeping the trip at the three corners and comparing it with the kept level of a follower like the pixel's (`w=0.6u l=0.45u`) over the load leg. The trip lies at 0.34, 0.39 and 0.50 V (slow, typical, fast), between 0.47 and 0.53 of the way from the reset level to the kept level.

A footer gated by flag_en cuts the crowbar path and a PMOS parks the slicer's output high while disabled, so flag sits at 0 and only leakage flows. The whole sample_hold leaks at most 12 nA from vdd at the fast corner, much of it through the transmission gates into a line held at 0 V.
