# Corner parasitics of the logic

`flow/run.sh` times the routed logic at the slow Liberty corner (1.08 V, 125 C) and the fast one (1.32 V, -40 C), each with a SPEF of its own and the 5 % derate. Both SPEF files are extracted by OpenRCX from `6_final.odb` with the platform's rules (`rcx_patterns.rules`, the same file as the kit's `IHP_rcx_patterns.rules`, which the kit's LibreLane configuration describes as generated with a proprietary reference extractor). That rule set holds the nominal stack only. Before this change both corners read the flow's nominal `6_final.spef`.

## Corner factors

The kit also gives three rule sets fitted with Magic (`libs.tech/librelane/openrcx/ihp-sg13g2.{min,nom,max}.magic.rules`). Their absolute values are not used, because on Metal1 to Metal5 the Magic nominal set puts 1.1 to 3.7 times (median 2.2) the reference set's capacitance on the same patterns, so even its min set is heavier than the reference nominal. Their spread is used instead. Against the Magic nominal set, over every pattern of Metal1 to Metal5, the max set raises the resistance by 1.17 (1.227 on Metal1) and the total capacitance by up to 1.216, and the min set lowers them to 0.83 (0.773 on Metal1) and to 0.807 at least. The script takes the extremes for every layer and applies them with `adjust_rc` after the nominal extraction.

| Corner | Liberty | Resistance | Coupling and ground capacitance |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.227 | 1.216 |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 0.773 | 0.807 |

The slow corner takes the high resistance and capacitance together and the fast corner the low pair, which bounds the delay of every wire at both ends. In the SPEF files of the run below the 636 nets carry 3.020 pF and 110.0 kohm in all at slow, and 2.004 pF and 69.3 kohm at fast, against 2.484 pF and 89.7 kohm in the nominal file, exactly the factors above. The SPEF reader found every net at both corners.

## Figures

`bash flow/run.sh` on the branch flowfault gave:

| Figure | Corner SPEF | Nominal SPEF at both corners |
|---|---|---|
| violations | 0 | 0 |
| setup_slack_ns (slow) | 97.429 | 97.499 |
| hold_slack_ns (fast) | 0.106 | 0.110 |

The nominal column is the same timing script rerun on the same database with `6_final.spef` read at both corners. The worst setup path stays at slow and the worst hold path at fast, and the corner parasitics take 70 ps of setup slack and 4 ps of hold slack. The flow's own repair still works from its estimated parasitics with HOLD_SLACK_MARGIN at 0.1 ns, which leaves the hold slack above zero.
