# Replica and array kicks on the extracted pixel

On the extracted pixel, check_edge at tt read all eight pixels 15 mV above the target as below it, while
the search still ended on the same code as on the schematic. Waveforms of the replica through the last
search step and of the array through check 1 showed why. The storage reset before a check kicks pd down
by about 9 mV through the 0.19 fF between pd and srst_n, and the kick stays until after the decision. The
array pixels take it while pd floats. The replica took it in the cycle where its force switch was still
opening, which absorbed it. The replica's arm, after its release, had the same kind of asymmetry
through the 0.26 fF between pd and qb, since an array pixel is armed at frame start while pd is held.

The search now forces and arms the replica together, in the first read cycle of the step before, and the
storage reset stays in phase 0 with pd floating, as it does before an array check. Every edge that
reaches pd between the release and the decision then falls on the replica as on the array, so the trim
cancels it. With this, check_edge at tt made no wrong decision. The trim bench's trip deck follows the
same order and takes the trip as the level pd holds after the release and before the storage reset.
