# Capacitance of pd and the transfer gain

The pixel budget takes about 30 fF on pd, which with 85 fF on Cs gives a transfer gain near 0.26. The leakage bench measures 17.4 fF on pd near 1.2 V at tt and at the fast corner. The 5 um by 5 um dpantenna contributes 15.5 fF of it at 1.2 V reverse bias, and the wire and the devices on pd the rest.

The stored levels show the same shortfall. The droop bench's transfers give the following.

| Corner | pd at transfer, dark | pd at transfer, bright | Dark level | Bright level | Gain |
| --- | --- | --- | --- | --- | --- |
| fast | 1.334 V | 0.136 V | 1.863 V | 1.616 V | 0.21 |
| tt | about 1.21 V | 0.114 V | 1.720 V | 1.514 V | 0.19 |

The mantissa swing is therefore about three quarters of the planned one, and Cs holds 1.51 V (bright) to 1.72 V (dark) at tt instead of 1.33 V to 1.64 V. The follower gains headroom. Photocurrents chosen for 30 fF discharge pd about 1.7 times faster than intended, so a bench that expects Imax to leave pd at 0.1 Vreset will find it in forward bias.

Restoring the gain needs roughly twice the photodiode area or added capacitance on pd. A smaller Cs would also restore it, but it would give back the bright-level headroom that the 85 fF was chosen for.

The photodiode junction is now 7 um by 7 um. In the frame bench at tt the storage node moves by about 2.15 V
per nA over the 256 us exposure of the dim pixels, which puts pd near 32 fF and the transfer gain near 0.27.
