# Sizing: wide single fingers

The kit's PSP models give a single wide finger a much higher threshold than the same width split into narrow fingers. An lv PMOS of W = 100 um, L = 0.5 um at 5.5 uA showed a source-gate voltage of 0.58 V, against 0.32 V for ten 10 um fingers or for one 10 um device at 0.55 uA. The first follower offsets read from single 200 um and 1000 um devices were wrong by about 0.25 V for this reason.

The sweeps use W = 10 um, and every block rule splits a wide device into `m` fingers of at most 10 um, so the netlist matches what the tables describe.
