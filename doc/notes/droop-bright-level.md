# Droop bench bright level

The droop bench lit its bright pixels with 0.55 nA per volt of vdd for the 32 us exposure, a value
chosen when pd had about 17 fF. pd now has about 32 fF (cpd_ff of the leakage bench reads 31.5 fF
at tt and 31.7 fF at fast), so pd reached only 0.55 V at tt and 0.62 V at fast at the transfer, a
mid-scale level, where the brightest pixel of a frame reaches 0.1 vdd.

The light is now 0.95 nA per volt of vdd, which brings pd to 0.111 V at tt and 0.141 V at fast at
the transfer. The bench stops with an error when the bright pd lies outside 0.05 vdd to 0.15 vdd
at the transfer, so that a later change to pd's capacitance can not quietly move the case back to
mid-scale. The dark pixels keep pd at vdd.
