# Pixel integrate-state current

The pixel_power bench (benches/pixel_power.sp) runs one compressed frame of a single pixel and then holds it in the integrate state. The run opens with the wr and clr pulse that ends every frame, so Cs starts at ground (see the note "Bench operating points with floating storage nodes"). The transfer comes at 10 us and the checks at 42, 75 and 83 us, with 1 nA of light that takes pd below the trip at the first two checks only. The bench stops with an error unless the stored flags show exactly that. The light stops at the end of the frame, so pd idles mid-range. The rail comes from trim_dac at code 16, and col carries a column_load leg and 50 fF of wire.

The integrate-state current is the average over the last 10 us of the run, with the latch cleared (q low) and Cs cleared. pixel_nw adds this state's power over the rest of the 33.3 ms frame to the frame's own energy. The row is judged at tt (at most 10 nW).

In this state cmp_en_n grounds cmp_rail, so xin is off with its gate above its source, xfoot holds pdx at ground and the hv sense inverter holds out1 high. The lv devices that carried most of the current in the earlier pixel, xlatp2 and xarm, are unchanged. xhead1, xwakep and the lv sleep inverter were removed with the clamp comparator.

## Earlier pixel

The figures below come from the clamp pixel with the lv sleep inverter, after the clamp was gated by the latch. The current was 229 pA at tt, 19 pA at slow and 7.2 nA at fast, almost all of it from vdd, with pd near 0.87 V (tt). The pixel power was 1.64 nW at tt and 11.3 nW at fast, of which 9.5 nW was leakage.

| Device | tt | fast |
| --- | --- | --- |
| xlatp2 | 174 pA | 4.40 nA |
| xarm | 30 pA | 1.72 nA |
| xhead1 | 12 pA | 0.67 nA |
| xwakep | 7 pA | 0.31 nA |

The current in xlatp2 feeds qb and leaves through the off xlatn2 and the thin-oxide gates on qb. xarm (0.6/0.13) leaks into q against the latch. With q high, as from the frame start until the last reset, the vdd current at tt was about 151 pA instead of 229 pA, so the end state is the larger of the two.

## Simulator options

gmin is lowered from the default 1 pS to 1e-15 S, because the default would add about a picoampere per junction at these voltages. trtol is set to 1, because at the default the latch once flipped at a wake at the fast corner with no device current to drive it. On an earlier version of the pixel, an abstol of 1e-15 A stopped the transient with a time step too small on vrail. Runs with 1e-13 and 1e-14 A gave the same figures as the default to within 0.01 %, so the default is kept.
