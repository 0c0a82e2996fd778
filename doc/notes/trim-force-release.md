# Force switch still closed at the wake

The search releases frc on the edge that wakes the comparators, so that the replica decides with pd
floating, as an array pixel does. The replica's force switch now has its gate slowed by an RC of about
0.1 us, and the gate is still above 1 V 60 ns into the wake. The wake lifts a floating pd by about
58 mV within 10 ns, through the input device's gate (tt, code 16, pd near 0.6 V), and the switch
absorbs that lift in the replica but not in an array pixel.

One-step decks of the replica, the trim DAC and the column load at tt and code 16, with the pixel and
replica of the working tree at the time of the run, bisected vref in 11 steps:

| frc edge | Trip, pd just before the wake |
| --- | --- |
| at the wake, as the search drives it | 0.646 V |
| 1 us before the wake, pd floating through the wake | 0.584 V |

The search trims the replica to the first case, so array pixels would trip about 60 mV below the
target. The check_edge bench counts those decisions. The trim bench's trip deck drives frc as the search
does, so its residual does not show the difference. Possible fixes are a switch that opens within a few
nanoseconds, or frc ending half a cycle before the wake on a falling-edge register.
