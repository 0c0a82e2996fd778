# Pixel power bench: photocurrent and the effective trip

The first version of the pixel_power bench gave pd 17 us of 1.3 nA before each of the first two checks. At the fast corner the pixel reset at no check. pd stood at 0.27 V when cmp_en rose, and the charge on the precharged pdx lifted it to 0.45 V. The clamp conducted and pdx followed pd, but the first inverter did not switch, so eval cleared the latch.

A slow ramp of pd with cmp_en held high and the rail boosted at code 16 shows the cause. pdx starts to follow pd at about 0.8 V (0.7 V at slow), where the clamp turns on, but the first inverter switches only when pdx falls to about 0.47 V at tt, 0.40 V at fast and 0.50 V at slow. The decision therefore follows the inverter's threshold rather than vrail - vt, and a pixel between the two levels is taken as above the trip. The rail code moves only the clamp's level, so the trim cannot place the trip while the inverter sits below it. This is left to the pixel's owner.

The bench now gives pd 25 us of 1.5 nA before each of the first two checks, so that pd is near 0 V when they come, and 5 us before the third, which leaves pd well above either level.
