# Clock tree names in the final SPEF

The clock tree builder names its buffers and nets after the clock net, here `in_vec[2]`, so the tree held cells such as `clkbuf_4_13_0_in_vec[2]` and nets such as `clknet_4_13_0_in_vec[2]`. The final SPEF writes these names with escaped brackets, and OpenSTA found none of them when it read the file back. It warned 125 times for each reading of the file (STA-1648 and STA-1650), in the flow's own final report as well, and timed all 17 tree nets without their wires. The slack still came out, so nothing but the warnings showed the gap.

`flow/tree_names.tcl` runs as the flow's POST_CTS_TCL and renames every `clkbuf_*` and `clknet_*` object that has a bracket, for instance to `clkbuf_4_13_0_in_vec_2`. The SPEF then annotates every driver except the tree builder's dummy load `clkload0`, which has no net. `flow/run.sh` stops if the SPEF reader reports a name that it cannot find.
