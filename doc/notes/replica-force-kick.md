# Force switch kick on the replica

The replica now decides with its pd floating, so the force switch opens before the wake and its edge stays
on pd. With frc driven straight from its line (3 ns edges), pd fell by 8.5 mV at tt, 7.0 mV at slow and
9.9 mV at fast (one-switch runs of the replica alone). That offset moves every array pixel's trip by the
same amount after trim, on top of the search's one-step quantisation. The switch's gate now falls through a
0.3 Mohm rhigh and a 0.17 pF cap_cmim inside the replica, so the channel's charge leaves through vref and
only the overlap remains: -4.6 mV at tt, -4.7 mV at slow and -4.5 mV at fast.
