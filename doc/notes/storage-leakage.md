# Storage leakage

The leakage bench (benches/leakage.sp) follows a dim pixel through one frame at real timing. Two pixels run side by side, each on its own column leg, and differ only in the clear (wr with clr) that follows the mantissa readout 161 us after the frame start. A scaled exposure and transfer first store a dark mantissa. The frame then starts, row 0 is read for 10 us while the load stays on for 160 us, and the cleared pixel is cleared. Check 1 runs at 16.5 ms with the rail from trim_dac at the middle code, followed by its flag readout and the clear of every Cs, and the run stops where check 2 begins, 24.78 ms after the frame start. The maximum step is 2 us, and a run takes about 1.5 minutes.

The photocurrent is 0.136 pA, the dimmest pixel of the 1:64 span at 30 frames per second (4.5 fC per frame). The dimmest current of the scaled frame bench (15 pA) must not be used here. With it, pd reaches forward bias within about 2 ms, the pixel is reset at check 1, and its Cs is discharged by the flag write, so the figures lose their meaning and `sequence_ok` prints 0.

## Method

The charge gained by pd is computed from pd's slope minus the photocurrent. Cpd is measured with a known 0.5 fC pulse near each end of each window, and the two values are averaged over the window's swing. The shutter's share is the integral of its channel current. The charge lost by Cs is its voltage change times the cap_cmim value plus its 1 fF wire. `sequence_ok` confirms that the mantissa was stored, that the clears happened, and that both pixels passed check 1.

The deck sets gmin to 1e-18 S. At the usual 1e-15 S, the solver's conductance across every junction drained pd by about 4 fA and understated its gain by a fifth.

## Results

| Figure | Window | fast | tt |
| --- | --- | --- | --- |
| pd_gain_fc | release of check 1 to check 2 (8.24 ms) | 0.318 fC | 0.002 fC |
| shutter_gain_fc, the shutter's part of pd_gain_fc | same | 0.132 fC | 0.001 fC |
| cs_loss_fc (negative when Cs gains) | end of the clear to check 2 | -3.71 fC | -0.036 fC |
| pd_error_mv_cleared, through the shutter | frame start to check 1 (16.49 ms) | 2.27 mV | 0.02 mV |
| pd_error_mv_uncleared, through the shutter | same | 190.1 mV | 1.60 mV |
| pd_total_error_mv_cleared, everything but the photocurrent | same | 19.97 mV | -0.71 mV |
| pd_total_error_mv_uncleared | same | 206.8 mV | 2.49 mV |
| cpd_ff | frame start to check 1 | 17.35 fF | 17.48 fF |
| mantissa_v, the dark level on Cs | frame start | 1.863 V | 1.720 V |

For comparison, the photocurrent lowers pd by 129 mV between the frame start and check 1 at the fast corner.

## Findings

Without the clear, a dark mantissa holds Cs at 1.86 V, only 0.09 V below the shutter's gate, and the shutter feeds pd about 0.2 pA. By check 1 this lifts pd by 190 mV, more than the pixel's own signal, so pd ends above vdd. With the clear the shutter adds 2.3 mV. The clear after the mantissa readout must therefore stay in the logic.

pd exceeds its leakage budget of 20 fA at the fast corner. The pd-side junctions of xgrst, xcrst and xshut, p+ in wells at vddh, each feed pd about 8 fA at 70 C, while the photodiode and the clamp junction draw about 6 fA. pd therefore gains 19 to 23 fA net while Cs is low, depending on pd's level.

The shutter also leaks during each flag readout. The rising edge of srst_n lifts Cs 14 to 25 mV above vddh, so for the 17 us of the flag readout the shutter of a pixel that passed the check sits slightly beyond VGS = 0 and feeds pd about 7.7 pA. This adds 0.13 fC for each passed check, about 3% of the dimmest pixel's 4.5 fC per frame. A pixel with EXP = 0 collects it at three checks and a pixel that reset at check 3 at none, so dark subtraction can not remove it. A storage reset that does not lift Cs above vddh would remove most of it.

While Cs is low it gains about 0.45 pA, mostly through the storage reset stack, whose lower device takes almost all of the 1.95 V. Cs rises from -17 mV to +30 mV by check 2, which keeps the shutter reverse-biased, so this is harmless. At the mantissa levels the stack carries far less.
