# Rail range for the clamp

The clamp trips about 0.6 V below its gate at tt, so the rail must sit above vdd. Measured with trip_match at
the middle code before the change, the trip lay 28 mV high at tt, 98 mV low at slow and 89 mV high at fast
once the middle code was lifted. The string's end resistors now place the middle code 75 mV above vdd, which
leaves every corner inside the DAC's span of about 310 mV.
