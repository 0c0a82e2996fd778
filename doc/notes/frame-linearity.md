# Linearity of the bright pixels

After the readout fix the frame bench at tt (schematic) records every exponent right and saturates no
pixel, and 11 of the 16 pixels lie within 3 % of the fitted line. The value per nA of photocurrent is flat to
about 1 % across the pixels with EXP = 0 and 1, but the two EXP = 3 pixels read about 4 % high, already on
the storage nodes. The line fitted through all sixteen values is tilted by them, so the dimmest pixels fall
up to 28 % above it.

The shutter stays open for half a clock cycle (0.52 us measured), which adds 1.4 % to an EXP = 3 value
against an EXP = 0 value. The rest, about 2.4 %, is not yet explained. One candidate was the conditional
reset branch, whose middle node stays on pd in a pixel that ends armed and is stranded once the latch's PMOS
turns itself off, but that node is estimated from the kit's junction areas at a few tenths of a femtofarad, about 0.3 % at
the brightest pixel. The case stands on the pending list as the frame rows.
