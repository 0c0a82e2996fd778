# Readout compression at the dark level

With every exponent right and the storage nodes linear to 0.2 % across the dim pixels, the mantissas of the
dim pixels still read about 1.6 mV short, so their values fell up to 27 % below the fitted line. The gain
from Cs to vout fell from 0.80 at bright levels to 0.72 at the dark level. The row switch (0.83/0.45) ran
with its gate only 0.3 V above threshold at the dark level, so its drop grew with the level. A sweep of the
follower alone gave a gain of 0.83 to 0.84 over the range, with the switch 0.81 to 0.72. The switch is now
3.21 um wide, held near weak inversion at the load leg's 2.5 uA peak, which keeps the gain within about 2 %.
