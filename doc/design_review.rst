Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan, and a second
review of the plan followed. Each row below is a failing case worked through the plan, with its fix and the
run that covers it. Rows marked as found in design came from simulation of the first circuits and changed
the architecture, so they are reviewed in the same way. A run named here is a bench of
``signoff/column.toml``. Where no run covers a case yet, the row says so and the case stands on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Seventeen comparators at the trip load the rail buffer far beyond its bias, and the trim, made with
       only the replica at its trip, can not cancel the droop.
     - The comparator current flows only in the sleep inverter, which is supplied from vdd and starved by a
       long header. The rail drives gates only. The buffer's bias is raised during every check and through
       the whole search.
     - check_edge (decisions and rail droop at every corner; the decisions are unmet, see D7), dac (droop for a 3.4 uA step)
   * - DR2
     - serious
     - The latch is cleared by a comparator output that has not resolved, so a pixel below the trip skips its
       reset.
     - A separate eval strobe clears the latch one cycle after the wake. Every default resolves towards reset.
     - check_edge, frame
   * - DR3
     - serious
     - The shutter leaks into pd while Cs waits at vddh after a check.
     - Cs idles low. wr with clr clears it after every flag readout.
     - leakage (rows leakage_pd, unmet, and leakage_cs, at the fast corner over a real check interval)
   * - DR4
     - serious
     - Exposure windows start off the clock grid, and reconstruction multiplies the error by 2^EXP.
     - Each conditional reset releases exactly TINT(1-2^-k) after the global release, and the shutter opens
       exactly TINT after it, for half a cycle.
     - frame (window_0_us to window_3_us, rows exposure_window_0, unmet at fast by 27.5 ns, and exposure_window_3), logic testbench
   * - DR5
     - serious
     - Bright pixels read as saturated while they wait, forward biased, for check 1.
     - Saturation is judged in each pixel's final interval. Blooming into the substrate is not modelled and
       is stated in the datasheet.
     - frame (saturated)
   * - DR6
     - serious
     - The load current flows through the multiplexer, which clips dark levels and kept flags at slow.
     - One switched load leg on each line, ahead of long-channel transmission gates. The slicer trips midway
       between the flag levels at every corner.
     - settle, column_blocks (flag_ok), frame
   * - DR7
     - serious
     - No headroom for bright pixels at slow.
     - Cs of 85 fF (transfer gain 0.26) and a load leg in weak inversion.
     - frame at slow (no pixel saturates; the frame rows stand on the pending list for linearity)
   * - DR8
     - moderate
     - The transfer lifts the replica's pd above the rating of an lv forcing switch.
     - The force switch is an hv NMOS. No lv gate is connected to pd.
     - frame (lv_gate_max_v, row lv_gate_voltage)
   * - DR9
     - serious
     - Droop exceeds 20 mV at the smallest Cs.
     - Cs of 85 fF, a stacked storage reset and long switches on Cs.
     - droop (storage_droop on the schematic tile at the fast corner; the extracted tile is not drawn yet)
   * - DR10
     - moderate
     - The search ends one whole step from the trip.
     - The error budget counts a whole step.
     - trim at every corner
   * - DR11
     - moderate
     - CPU time of the frame runs.
     - One frame run at each corner serves the four frame rows.
     - CI wall time printed by ``.ci/run``
   * - R2.1
     - serious
     - After the mantissa readout Cs stays at the dark level for half of TINT, so the shutter leaks into the
       next exposure by an amount that depends on the previous image.
     - The logic pulses wr with clr after the last mantissa row.
     - logic testbench (the clear cycle), leakage (row leakage_frame_start, frame start to check 1 at real timing)
   * - R2.2
     - serious
     - During trim the replica's global reset fights its force switch, so the search trims to a raised level.
     - The replica has its own global reset, held high whenever frc is on. The trim residual is measured on
       the replica's pd.
     - trim (trip measured on pd_rep), logic testbench (grst_rep_n against frc)
   * - R2.3
     - serious
     - An NMOS rail follower hung from vddh can not reach the rail at vdd 1.32 V with vddh 1.65 V.
     - A PMOS follower biased from vddh buffers a string hung from vdd.
     - trim at the crossed supplies (two rows); the frame at crossed supplies is pending
   * - D1
     - serious, found in design
     - Thin-oxide gates on pd leak about 1 nA per um2 at 1.2 V in the kit's models, several times the
       dimmest photocurrent, and a switched lv input would share its charge with pd at every check.
     - pd never touches an lv gate. An hv clamp, whose gate the trimmed rail drives during a check, connects
       pd to a precharged node pdx only where pd lies below the trip, so pixels above it exchange no
       charge. The sleep inverter resolves pdx. The rail therefore sets the trip with a sensitivity near one.
     - trip_match, trim, check_edge, frame
   * - D2
     - moderate, found in design
     - The kit's dantenna model adds its soft-breakdown current in a step at a reverse bias of 3nVt, about
       1.5 pA per um2, and the transient stops with a time step too small when pd falls through it.
     - The photodiode junction is the kit's p+ to n-well diode (dpantenna), which is smooth through zero.
     - frame, pending row pixel_dantenna
   * - D3
     - serious, found in design
     - A pixel exempt at one check whose pd falls below the trip by a later check still had its clamp
       opened by the rail, and took the precharge of pdx, about 2 fC, at every later check. Such pixels
       read 8 to 14 % low.
     - The clamp gate is driven only while the pixel's latch still calls for reset, through a series switch
       and a pull-down on qb.
     - frame (linearity at the pixels near each check's trip)
   * - D4
     - serious, found in design
     - At the wake the sleep inverter's output fell from its floating level and kicked pdx down by 0.35 V
       through the input pair's overlap, below pd, so the clamp drew charge out of pd in every pixel.
     - The output is parked low while asleep, so an exempt pixel's inverter never moves at the wake.
     - frame
   * - D5
     - serious, found in design
     - The wake-up edge of the second stage pulled the clear stack's middle node below vss, and with eval low
       the latch of a pixel below the trip cleared in some mismatch samples (trips 140 mV apart).
     - The stage output sits at the top of the clear stack and eval at the bottom.
     - trip_match (30 samples)
   * - D6
     - serious, found in design
     - The row switch's drop grew with the level, so the readout gain fell from 0.80 to 0.72 at the dark
       level and every dim pixel's mantissa read 1.6 mV short (27 % at the dimmest pixel).
     - A row switch near weak inversion at the load's peak current (3.21/0.45).
     - frame (linearity)
   * - D7
     - serious, found in design, open
     - The replica is trimmed with its pd held by the force switch, while an array pixel's pd floats. The
       charge that pdx gives up lifts a floating pd by 25 to 35 mV before the sleep inverter flips, so array
       pixels trip that much lower than the replica, and eight pixels 15 mV below the target are cleared.
     - To make: release the force switch before the wake in every search step, with the replica's global
       reset held high through the search. Not built yet.
     - check_edge (decisions, listed as unmet on the pending list)
