# Planted fault: crossed taps in the rail DAC's tree

The planted circuit fault `dac_taps_crossed` (`tests/faults/dac_taps_crossed.patch`, a `[[fault]]` entry in `signoff/column.toml`) crosses taps 18 and 19 on the first level of the rail DAC's tree in `spice/trim_dac.spice`. The switch pair xsw0_18n and xsw0_18p then connects tap 19 to mux1_9, and xsw0_19n and xsw0_19p connect tap 18. It is the slip of crossing the two tap wires of one switch pair when the binary tree is wired. Code 18 selects tap 19 and code 19 selects tap 18, so the rail falls by one step from code 18 to code 19 and rises by two steps into code 18 and out of code 19. The rail against code, which the real-number model takes as a parameter, is no longer monotonic there. The model and its parameter extraction are not built yet, so the fault is caught at the DAC instead.

The fault is judged by the row rail_step (dac.step_min_mv, at least 5 mV). signoff reruns that row alone at every corner, and the dac bench takes about 1.5 minutes a corner. The clean steps are 8.98 to 11.01 mV over the three corners (note "Trim DAC: rail window over corners"), so the crossed pair gives a step of about minus one step at every corner, far below the limit.

| Run | step_min_mv | step_max_mv | rail_step |
|---|---|---|---|
| clean worktree, tt | 9.931 | 10.181 | met |
| patched copy, tt | -10.044 | 20.096 | missed |

Both runs were `signoff sim signoff/column.toml dac --corner tt` with the lock copied, the patched one on a copy of the branch flowfault with the patch applied by `patch -p1`. Every other row of the bench was met in both runs. The slow and fast corners were not run with the patch, and the faults check of a full `signoff run` was not run.
