# Kicks on out1

In the first whole frame with the gate-input comparator, out1 left its supply by up to 0.25 V (frame at tt,
schematic). pdx swings the whole rail within a few nanoseconds: it rises at the wake in pixels below the trip,
and falls at sleep when cmp_rail is grounded and xin discharges it backwards. The sense inverter's channel
coupled that swing into out1, which carried only about 1 fF. Most of it came through the pull-up, which was a
0.3/4 PMOS so as to limit the crowbar current of a pixel at the trip.

The pull-up is now a minimum PMOS below a separate 0.3/4 PMOS with its gate grounded, which limits the current
without a long channel on pdx, and out1 carries a 1/2 hv NMOS as a 9 fF capacitor (thick oxide, so it leaks
nothing). One-check runs at code 16 with pd from 0 V to 0.3 V above the trip keep out1 within -22 mV and
+20 mV of its supply at tt, slow and fast.
