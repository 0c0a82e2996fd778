# Trim DAC: wake recovery

With a follower of L = 0.5 um and a tap tree sized for 100 kohm, the rail took 134 ns at tt to return within 2 mV of its final value after the inverters woke. The rail dip couples onto the follower gate through its gate-source and gate-bulk capacitance (the bulk is tied to vrail), so the gate falls by about 80% of the rail dip. The follower then barely reacts, and the gate returns only through the string and the tree. A larger decoupling capacitor hardly helps, because the dip is set by this coupling and not by the wake charge.

The follower now has L = 0.25 um, which cuts its gate capacitance by about three quarters for the same gm, and the tree is sized for 30 kohm in five switches. Recovery is 10 ns at tt, 42 ns at slow and 8 ns at fast. L = 0.13 um would recover faster still but moves the follower offset about 30 mV further at the corners (see trim_dac-range.md).
