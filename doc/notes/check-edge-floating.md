# Floating pd near the trip

The check_edge bench releases its sixteen pixels' pd 1 us before the boost of check 1, eight at 15 mV below
the target trip and eight at 15 mV above, after the search has trimmed the rail. With the clamp gated by the
latch and the sleep inverter parked, all sixteen pixels cleared their latches at every corner. The replica
is trimmed with its pd held by the force switch, so its clamp can pull pdx all the way down. An array pixel's
pd floats, and the charge that pdx gives up (its 2 to 3 fF over the 0.4 V down to the sleep inverter's trip)
lifts pd by 25 to 35 mV, above the clamp's threshold, before pdx has crossed the inverter's trip. A floating
pixel therefore trips 25 to 35 mV lower than the replica. The fix to make is a search that releases the
force switch before the wake, so that the replica decides with a floating pd as every array pixel does,
with the replica's global reset held high through the whole search. The rows check_edge_decisions stand on
the pending list with the measured figure.

The gate-input comparator that replaced the clamp (note "Charge taken from pd by the check") takes no charge
from pd through pdx, but while cmp_rail is at the rail its input's well lifts a floating pd through the gate
for the length of the check. The search now ends frc a whole cycle before each wake (note "Column control
logic"), so the replica decides with a floating pd and the trim cancels the lift. The pending row
check_edge_decisions still records the figure measured with the clamp.

On the extracted pixel with the sleeping rail DAC, check_edge at tt read all eight pixels above the target as
below it, with the trim 7.1 mV above the target (trim bench, code 16). The bench's own fixture was most of
the cause. Each pixel was held by a lone hv NMOS whose gate fell in 3 ns, and its channel charge and overlap
left pd 7.7 mV below the set level, so the pixels meant to sit 15 mV above the target sat 7.3 mV above it,
inside the trim's tolerance. Each fixture is now an hv transmission gate whose gates ramp over 0.3 us, so
the channel charge leaves through the level's source and the two overlaps cancel.
