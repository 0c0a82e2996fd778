# Bench operating points with floating storage nodes

The droop and pixel_power benches reached their starting state only through ngspice's transient
fallback, after dynamic gmin, true gmin and source stepping had all failed. The cause is Cs. At the
start of both benches srst_n, sh_n and wr are off, so every Cs, and the follower source below it, is
held only by junction and subthreshold currents. One pixel alone converges, but two or more pixels
whose followers share one column line do not, at gmin from 1e-18 S up to the default 1e-12 S, with
or without the line tied through 1 Mohm. A `.nodeset` of Cs at 0 V also converges, but it guesses a
level the circuit does not set.

Both benches now open with the wr and clr pulse that ends every frame's flag readout, held for the
first microsecond. Every Cs is then driven to ground through xwr and xclr, and the operating point
converges by dynamic gmin stepping (pixel_power) or at once (droop) at tt, slow and fast. The
frame that follows is unchanged.

The settle, column_power and column_blocks benches set their stored levels with `.ic` on Cs and
hold arm_n low at the start, so their transient operating points converge as they are. The dc
sweeps of column_blocks (load leg and slicer probes) have no `.ic`, and once the pixel array was in
the deck each sweep fell back to a transient operating point. Clearing every Cs through a dc value
on wr and clr made the sweeps converge at tt and fast, but at the slow corner (0 C) nearly every
point needed gmin stepping, and one sweep took over ten minutes. The probes are now driven in the
same transient as the rows, the leg's line by a 12 mV/us ramp and the slicer's input by a staircase
(idle current) and a 23 mV/us ramp (trip, read against the slicer's own input vout). The leg
currents and the trip agree with the dc sweeps within 0.3 % and 0.3 mV at tt.
