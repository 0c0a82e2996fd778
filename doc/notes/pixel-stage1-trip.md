# Sleep inverter trip below the clamp trip

With a long header to limit its current, the sleep inverter tripped near 0.45 V. The clamp can pull pdx no
lower than pd, so a pixel at 0.5 V never flipped the inverter, and the search ended at full code with the
replica's trip at 0.47 V against 0.6 V. The inverter now has a wide header and input PMOS against a starved
footer (0.15/16), so it trips at 0.62 V at slow, 0.79 V at tt and 1.0 V at fast, above the pixel trip at
every corner.

The gate-input comparator that replaced the clamp and the sleep inverter (note "Charge taken from pd by the
check") has no clamp holding pdx at pd. A starved hv NMOS pulls pdx down, and pdx rises towards the rail only
where pd lies below the rail minus the input's source-gate voltage, so the rail sets the trip and the hv
stage that reads pdx (xsensep, xsensen) does not.
