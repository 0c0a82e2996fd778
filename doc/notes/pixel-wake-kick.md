# Wake-up kick on pdx

The sleep inverter's output floated while asleep. At the wake it fell to ground and pulled pdx down by about
0.35 V through the overlap of the input pair, below pd in dim pixels, so the clamp drew about 0.2 fC out of
every such pd at every check. An NMOS parks the output low while the inverter sleeps.
