# Hold step

When smp falls, the sample gate's channel charge and the smp edge's overlap charge move vout by about -4 mV (typical and slow) and -3 mV (fast) on the 0.55 pF of hold and next stage. smp reaches the NMOS directly, while smp_n reaches the PMOS one inverter later, so the two charges do not cancel fully. The step is nearly constant over the mantissa range and the dark subtraction removes it. A column ADC that needs less should use a dummy switch or equalise the two gate edges.
