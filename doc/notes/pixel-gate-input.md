# Charge taken from pd by the check

With the hv clamp between pd and the precharged node pdx, an armed pixel just above the trip gained 20 to
26 mV on pd at every check and kept it, because pdx's precharge flowed through the clamp into a floating pd.
It showed as a 1.6 to 2 % step in the value at each exponent boundary. No size of pdx fixes it: 6 mV on about
32 fF allows 0.19 fC, less than the estimated wire on pdx alone takes over the swing the sleep inverter needs.

The comparator now reads pd on the gate of an hv PMOS (xin, 1.2/0.6) whose source and well are the clamp's
old gate node cmp_rail, driven to the trimmed rail only while the check runs and the latch still calls for
reset. A starved hv NMOS (0.3/40, about 0.1 uA at tt) pulls pdx down, so pdx rises towards the rail only
where pd lies below rail minus xin's source-gate voltage at that current. The rail therefore still sets the
trip with a sensitivity of one, and pdx drives hv gates only. No charge passes through a gate, so whatever
the check moves onto pd returns when cmp_rail and pdx return to ground: the check_lift bench of the
clean-clone sign-off run (pixels 5 to 60 mV above the target trip, after the search) keeps 1.80 to 1.99 mV.

While cmp_rail is at the rail, xin's well couples to pd through the gate, and a floating pd rises by about 60
to 80 mV for the length of the check (one-check runs at code 16, tt, slow and fast). The replica decides with a floating pd for this reason, so the trim
cancels the lift. A larger input (2/1, 133 mV) lifted pd so far that no code near the middle placed the trip
at vdd/2. A dummy input on cmp_en_n cancelled the lift during the check but left 10 to 17 mV on pd after it,
because the rail moves when the boost ends, and was dropped. A well tied to vdd or vddh in place of
cmp_rail gives a trip sensitivity of about 1.5 to the rail, which would make one code step worth 15 mV.
