# Storage leakage

The leakage bench (benches/leakage.sp) follows a dim pixel through one frame at real timing. Two pixels run side by side, each on its own leg of a column_load with 0.3 pF on its line, and differ only in the clear (wr with clr) that follows the mantissa readout 161 us after the frame start. The rail comes from trim_dac at code 16, with boost driven for check 1. The maximum step is 2 us.

| Time (us) | Step |
| --- | --- |
| 0 to 37 | scaled exposure and transfer of a dark mantissa, then the frame start, released at 37 |
| 38 to 48 | readout of row 0, with the load on until 198 |
| 198 to 199 | clear, on the cleared pixel only |
| 16531 to 16537 | check 1 |
| 16537 to 16553 | flag readout |
| 16553 to 16554 | wr with clr on both pixels |
| 24781 | start of check 2, where the run stops |

The photocurrent is 0.136 pA, the dimmest pixel of the 1:64 span at 30 frames per second (4.5 fC per frame). The dimmest current of the scaled frame bench (15 pA) must not be used here. With it, pd reaches forward bias within about 2 ms, the pixel is reset at check 1, and its Cs is discharged by the flag write, so the figures lose their meaning and `sequence_ok` prints 0.

## Method

The charge gained by pd is computed from pd's slope minus the photocurrent. Cpd is measured with a known 0.5 fC pulse near each end of each window, and the two values are averaged. The shutter's share is the integral of its channel current. The charge lost by Cs is its voltage change times the cap_cmim value plus its 1 fF wire. Every leakage figure is printed as a magnitude, because charge that leaks either way is an error on the stored value (see the note "Leakage figures printed with their sign"). `sequence_ok` confirms that the mantissa was stored, that the clears happened, and that both pixels passed check 1.

The deck sets gmin to 1e-18 S. At 1e-15 S the solver's conductance across every junction drained pd by about 4 fA and understated its gain by a fifth. The bench's entry lists only pd_error_mv_cleared in `as_printed`, since its value of a few microvolts at fast would otherwise be read as a figure printed without its unit prefix.

| Figure | Window | Limit at fast |
| --- | --- | --- |
| pd_gain_fc | release of check 1 to check 2 (8.24 ms) | 0.165 fC (20 fA) |
| shutter_gain_fc, the shutter's part of pd_gain_fc | same | reported |
| cs_loss_fc | end of the clear to check 2 | 6.6 fC (0.8 pA) |
| pd_error_mv_cleared, through the shutter | frame start to check 1 (16.49 ms) | 1.5 mV |
| pd_error_mv_uncleared, through the shutter | same | reported |
| pd_total_error_mv_cleared and _uncleared, everything but the photocurrent | same | reported |
| cpd_ff | frame start to check 1 | reported |

## Results

cs_loss_fc is 3.39 fC at fast, gained by a cleared Cs through the storage reset stack at about 0.45 pA. Cs stays near ground, which keeps the shutter reverse-biased, so the gain is harmless. cpd_ff reads 31.5 fF at tt and 31.7 fF at fast.

pd_gain_fc is 0.354 fC at fast against 0.165 fC, so the row is not met and is listed in signoff/pending. The p+ diffusions on pd of the reset switches (xgrst and xlrst) and of the shutter sit in n-wells at vddh and leak into pd.

## Findings of the first cut

The first-cut run, with about 17 fF on pd and xcrst in place of xlrst on pd, gave the reasons for the clear and for the pending row.

Without the clear, a dark mantissa held Cs at 1.86 V at fast, only 0.09 V below the shutter's gate, and the shutter fed pd about 0.2 pA. By check 1 this lifted pd by 190 mV, more than the pixel's own signal, so pd ended above vdd. With the clear the shutter added 2.3 mV. The clear after the mantissa readout must therefore stay in the logic.

Each of the three pd-side junctions fed pd about 8 fA at 70 C, while the photodiode and the clamp junction drew about 6 fA, so pd gained 19 to 23 fA net while Cs was low.

The shutter also leaked during each flag readout. The rising edge of srst_n lifted Cs 14 to 25 mV above vddh, so for the 17 us of the flag readout the shutter of a pixel that passed the check sat slightly beyond VGS = 0 and fed pd about 7.7 pA. This added 0.13 fC for each passed check, about 3 % of the dimmest pixel's 4.5 fC per frame. A pixel with EXP = 0 collects it at three checks and a pixel that reset at check 3 at none, so dark subtraction can not remove it. A storage reset that does not lift Cs above vddh would remove most of it.
