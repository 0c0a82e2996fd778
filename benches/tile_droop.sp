molsnap tile droop: the drawn two by two tile holding two dark and two bright mantissas for 1 ms

* the column load and the rail dac are schematics here, as the tile's configuration draws neither
.include spice/column_load.spice
.include spice/trim_dac.spice
.include benches/droop.inc

.end
