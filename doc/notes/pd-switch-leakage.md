# Switch leakage into pd

The leakage_pd row allows pd to gain 0.165 fC from its switches between check 1 and check 2 at fast and
70 C (20 fA). The design gains 0.354 fC (43 fA). An operating-point deck at fast and 70 C, with pd held at
0.6 V and each device alone, splits it as follows.

| Device on pd | Current into pd (fA) |
| --- | --- |
| xgrst, global reset, well at vddh | 16.0 |
| xlrst, latch branch, well at vddh, rmid floating at 1.35 V | 25.1 |
| xshut, shutter, pd side only | about 14 |
| xdpd, the dpantenna itself | -1.5 |
| xin, gate of the comparator input | under 0.01 |

Each minimum-width hv PMOS diffusion on pd carries about 14 fA. The same device gives 14.3 fA with its drain
area and perimeter set to zero and 16.0 fA at l = 2 um, so neither the junction area nor the channel sets it.
It falls from 42 fA at pd = 0.2 V to 7 fA at 1.3 V, so it follows the voltage between the well (vddh) and pd.
A reset device and a shutter alone already put about 29 fA on pd.

## Attempts

Each attempt is the leakage bench at fast on a copy of the project with one change to spice/pixel.spice.

| Attempt | Change | pd_gain_fc | Outcome |
| --- | --- | --- | --- |
| 1 | xgrst and xlrst share one drain diffusion on pd (drain area and perimeter of a shared contact) | 0.343 | 3 % lower |
| 2 | wells of xgrst, xcrst and xlrst at vdd instead of vddh | 0.179 | rejected, see below |
| 3 | global reset moved from pd to rmid, so that only xlrst and xshut touch pd | 0.342 | rmid charges up and leaks through xlrst instead |

Attempt 2 lowers the reverse bias of the two reset diffusions, but the transfer lifts a dark pixel's pd to
about 1.78 V at fast, 0.46 V above a well at vdd. The same deck gives 58 pA out of pd at 1.7 V and 1.6 nA at
1.8 V through those diffusions, about 1 fC lost from a dark pixel's Cs during the shutter's cycle. The wells
must stay at vddh while pd can exceed vdd.

The row stays unmet with the design's 0.354 fC. Meeting it needs the switches on pd to change kind, for
example NMOS devices with their gates boosted above vddh, or a transfer that never lifts pd above vdd so
that the wells can sit at vdd.

## On the extracted pixel

Once the leakage bench read the drawn pixel (the shutter as x1, Cs from a reference cap_cmim), it gave
0.040 fC at fast, inside the row, with leakage_cs at 3.01 fC and the frame-start error at 0.003 mV (one
run at fast while working). The same operating-point deck with the extracted devices' drain sizes and
pre_layout=0 still gives 12.9 fA for one reset device alone, so the bench's figure and the split above
disagree by about a factor of eight, and the cause is not understood. The row is judged on the bench.
