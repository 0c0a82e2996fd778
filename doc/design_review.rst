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
     - A comparator below the trip draws only its starved footer's current from the rail, about 0.1 uA. The
       buffer's bias is raised during every check and through the whole search.
     - check_edge (decisions and rail droop at every corner), dac (droop for a 3.4 uA step)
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
     - Each conditional reset releases exactly TINT(1-2^-k) after the global release, and the shutter closes
       exactly TINT after it. XSPICE flip-flops on the bench clock register every control line (R3.8).
     - frame (window_0_us to window_3_us, rows exposure_window_0 and exposure_window_3), logic testbench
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
     - frame (row lv_stress)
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
     - One frame run at each corner serves the four frame rows. Sparse's pivot threshold is 1e-22, because at
       1e-13 the slow corner's factor filled in and took four times the typical corner (slow corner pivots
       note). The model's transistor reference is a frame of five pixels.
     - CI wall time printed by ``.ci/run``: 1,759 s in the clean-clone run of the commit titled "Logic bench
       cases that hold for a lifted replica", with the frame at 11.7 to 14.6 minutes a corner under that run's
       load (pending rows frame_run_time and model_run_time)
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
     - pd never touches an lv gate. The first design read pd through an hv clamp gated by the rail; the
       comparator now reads it on an hv PMOS gate (D8). The rail sets the trip with a sensitivity of one.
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
     - serious, found in design
     - The replica was trimmed with its pd held by the force switch, while an array pixel's pd floats. The
       charge that the old clamp's pdx gave up lifted a floating pd by 25 to 35 mV, so array pixels tripped that
       much lower than the replica, and eight pixels 15 mV below the target were cleared.
     - The replica decides with pd floating: the search forces it in the cycle before each step and releases
       it a whole cycle before the wake, with the replica's global reset held high through the search. The
       gate-input comparator (D8) exchanges no charge with pd either.
     - check_edge (decisions at every corner)
   * - D8
     - serious, found in design
     - The clamp's pdx precharge flowed into a floating pd just above the trip: 20 to 26 mV kept at each
       check, a 1.6 to 2 % step in the value at each exponent boundary (R3.2). No size of pdx meets 6 mV.
     - pd drives only the gate of an hv PMOS whose source and well are switched to the rail during the check,
       against a starved hv NMOS on pdx. No charge crosses the gate, so pd keeps its level once the check ends.
       The well lifts a floating pd by about 60 mV during the check, in the replica as in the array, so the
       trim cancels it.
     - check_lift (row check_lift, every corner), trip_match, check_edge, frame
   * - D9
     - moderate, found in design
     - With pd floating in the replica, the force switch's turn-off kick (-7 to -10 mV) moves every array
       pixel's trip after trim.
     - The switch's gate falls through an rhigh and a cap_cmim inside the replica (about 0.1 us), so only its
       overlap kicks pd (-4.5 to -4.7 mV). Once the switch is off, a PMOS overlap lifts pd by about half a
       code step (net +4.0 to +6.0 mV), which centres the search's one-sided quantisation on the target.
     - trim (trip measured on the floating replica, every corner and both crossed supplies)
   * - D10
     - serious, found in design
     - With the slowed force gate, frc released at the wake left the switch on for 60 ns into it, where it
       absorbed the replica's wake lift: the replica tripped about 60 mV above a floating pixel.
     - frc is asserted in the last read cycle of the step before, and in a force cycle ahead of the first.
     - logic testbench (frc low a whole cycle before each wake), check_edge
   * - D11
     - moderate, found in design
     - pdx swings the whole rail in a few nanoseconds, and the sense inverter's long pull-up coupled it into
       out1, an lv node, 0.25 V past its supply.
     - A minimum pull-up below a separate current limiter, and a 9 fF thick-oxide capacitor on out1.
     - frame (row lv_stress)
   * - D12
     - serious, found in layout
     - The first routed pixel coupled 2.5 fF from wr onto qb, 2.7 fF from clr onto pdx and 2.1 fF from arm_n
       and cmp_en_n onto pd, and 0.26 fF from qb onto pd, which lifted a pixel that a check keeps by 6.6 mV.
     - Sensitive nodes moved off the switching lines' layers and rows, with vss shields between them.
       layout/couplings.py prints each sensitive node's largest couplings from the extracted pixel.
     - check_lift and check_edge on the extracted pixel, frame (row lv_stress)
   * - D13
     - serious, found in layout
     - On the extracted pixel the storage reset before a check kicks pd down by about 9 mV, and the array
       took the kick with pd floating while the replica took it with its force switch still closing, so the
       trim landed about 15 mV off for the array.
     - The search forces and arms the replica together a cycle earlier, and its storage reset comes after the
       release, as before an array check.
     - check_edge (every corner), trim, logic testbench
   * - R3.1
     - serious
     - EXP 3 pixels read 3.4 to 4.3 % high on Cs: the half-cycle shutter, the latch-clear kick of the
       latch-driven reset device that every other pixel gets, and that device's channel left on pd through the
       transfer.
     - The shutter is one whole cycle that closes exactly TINT after the release. Eval with check 3's clr
       clears every latch once inside the last window. Windows are measured from each release to the
       shutter's close.
     - frame (rows exposure_window_0 and exposure_window_3, and the reported exp3_excess on the storage nodes)
   * - R3.2
     - serious
     - An armed pixel just above the trip gains 20 to 26 mV on pd at a check.
     - The gate-input comparator (D8), and the replica deciding with pd floating (D7).
     - check_lift (rows check_lift and check_lift_pixels), check_edge
   * - R3.3
     - serious
     - lv nodes of the pixel, the DAC tree and the rail follower left vss to vdd at every check and corner: pdx reached 1.57 V at the wake, out2 1.87 V at fast, h2 -1.86 V, and the DAC tree's select node 1.39 V at fast under the boost edge.
     - The comparator's input and sense devices are hv and pdx drives hv gates only. The rail follower is an hv
       PMOS with its well at vddh, and its string sits below vdd. out1 is loaded (D11).
     - frame (row lv_stress, every lv node of the pixels, replica and trim_dac), dac (lv_max_v, lv_min_v)
   * - R3.4
     - moderate
     - Dim mantissas see 1.3 to 2.5 % less gain than bright ones.
     - A longer follower (1.36/1), a row switch sized so that its drop cancels the follower's body effect, and
       load legs of two stacked units.
     - readout (readout_gain_error_pct, dim_mantissa_error_pct), frame (linearity)
   * - R3.5
     - moderate
     - The rail buffer's idle bias and string burn 5.9 uW all the time, and the boost edges kick nbias.
     - The string, the reference and the follower's bias conduct only from wake, a cycle ahead of boost, to
       the end of the check, and the rail is parked at vdd between checks. The buffer's reference is its own
       diode and rppd from vddh. The boost current is set by the droop row, because the 77 to 88 fC wake
       charge needs under 2 uA.
     - dac (idle_uw, overshoot_mv, settle_boost_us, settle_code_us, lv_margin_mv), column_power, check_edge
   * - R3.6
     - serious
     - Benches easier than their rows.
     - trim counts cycles from reset release and measures the trip on the floating replica. trip_match lets
       pd float in pixel and replica and bisects on the level it sets. settle, column_power, column_blocks,
       droop and pixel_power use the real blocks at their real loads and reach converged operating points,
       droop holds the brightest and the dark level, and leakage prints magnitudes.
     - the rows themselves
   * - R3.7
     - moderate
     - Measurement tests that could not fail.
     - Tests that fail on each planted change, and a missing tool fails the d_cosim order test.
     - make test
   * - R3.8
     - moderate
     - The logic's outputs landed on Icarus' 100 ns grid.
     - The image gives the next-state of each output, and XSPICE flip-flops on the bench clock register them.
     - frame (exposure windows at every corner), tests/test_dcosim_order.py (edges on the grid at two maximum
       steps)
