# Trim DAC: bias leg current above the unit

The first bias mirror carried 0.31 uA in its one-unit idle leg instead of 0.25 uA, and 12.7 uA instead of 10.5 uA in the boost leg. The idle rail bias was therefore 2.6 uA and the idle power 6.4 uW. The legs' drains sit at about 0.44 V under the hv cascodes, while the reference diode in the column sits at 0.19 V. In weak inversion at L = 2 um, drain-induced barrier lowering then adds about a quarter to each unit's current.

The drains cannot be pulled much lower, because the slow corner needs about 0.25 V on them to keep the legs saturated. The sizing now counts each unit as 0.31 uA and uses a mirror ratio of 7 instead of 8, which brings the idle bias to 2.3 uA and the idle power to 5.8 uW at tt. The error grows to about half at the fast corner (0.37 uA per unit), where the idle power is 8.2 uW.
