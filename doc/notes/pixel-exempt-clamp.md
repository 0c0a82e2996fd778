# Exempt pixels taking the precharge

In the first whole frame every exponent was right, but the pixels that passed a check near the trip and fell
below it by a later check read 8 to 14 % low. The rail opened every pixel's clamp at every check, so such a
pixel took the charge of pdx, about 2 fC, at each later check. The clamp's gate driver now has a series hv
PMOS and a pull-down hv NMOS on qb, so the clamp opens only while the latch still calls for reset.

The gate-input comparator that replaced the clamp (note "Charge taken from pd by the check") has no precharged
pdx and no path from pdx to pd. The same gating remains on the clamp's old gate node, now cmp_rail, the
source and well of the input device: xrailg in series on qb and xrailq to ground on qb pass the rail only
while the latch still calls for reset.
