# Force switch kick on the replica

The replica now decides with its pd floating, so the force switch opens before the wake and its edge stays
on pd. With frc driven straight from its line (3 ns edges), pd fell by 8.5 mV at tt, 7.0 mV at slow and
9.9 mV at fast (one-switch runs of the replica alone). That offset moves every array pixel's trip by the
same amount after trim, on top of the search's one-step quantisation. The switch's gate now falls through a
0.3 Mohm rhigh and a 0.17 pF cap_cmim inside the replica, so the channel's charge leaves through vref and
only the overlap remains: -4.6 mV at tt, -4.7 mV at slow and -4.5 mV at fast.

The search keeps the highest code whose trip lies below the replica's pd, so the trimmed trip ends up to a
whole step below pd, and with the overlap's -4.6 mV the trim bench found residuals of 9.8 mV at tt,
10.7 mV at slow and 15.3 mV at fast. A 0.5/0.45 hv PMOS with source and drain on pd, whose gate a weak
inverter raises once frc_slow has fallen below about 0.4 V, now lifts pd after the switch is off. The net
release kick is +5.2 mV at tt, +4.0 mV at slow and +6.0 mV at fast (one-switch runs), about half a step, and
the trim bench then found 1.07 mV at tt, 0.94 mV at slow, 3.54 mV at fast, 2.39 mV at vdd 1.32 V with vddh
1.65 V and 0.70 mV at vdd 1.08 V with vddh 1.95 V.
