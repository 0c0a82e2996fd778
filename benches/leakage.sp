molsnap leakage: a dim pixel from frame start through check 1 to check 2 at real timing, with and without the clear after the mantissa readout

* gmin stays at 1e-18 S because 1e-15 S on every junction drained pd by about 4 fA, a fifth of its leakage budget
.option method=gear reltol=1e-4 gmin=1e-18

.param dim=0.136p
.param charge=0.5f
.csparam dim={dim} charge={charge} supply_high={vddh}

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
iibias vddh ibias 0.25u

* light
* dim is the dimmest pixel of the 1:64 span at 30 frames per second, 4.5 fC in 33 ms.
* 15 pA, the dimmest current of the scaled frame bench, would empty pd within about 2 ms here.
idim_cleared pd_cleared 0 {dim}
idim_uncleared pd_uncleared 0 {dim}

* known charges for the capacitance of pd, near both ends of each window
ical_cleared pd_cleared 0 pwl(0 0 242u 0 242.001u {charge/1u} 243u {charge/1u} 243.001u 0
+ 16527u 0 16527.001u {charge/1u} 16528u {charge/1u} 16528.001u 0 16557u 0 16557.001u {charge/1u} 16558u {charge/1u} 16558.001u 0
+ 24777u 0 24777.001u {charge/1u} 24778u {charge/1u} 24778.001u 0)
ical_uncleared pd_uncleared 0 pwl(0 0 242u 0 242.001u {charge/1u} 243u {charge/1u} 243.001u 0
+ 16527u 0 16527.001u {charge/1u} 16528u {charge/1u} 16528.001u 0 16557u 0 16557.001u {charge/1u} 16558u {charge/1u} 16558.001u 0
+ 24777u 0 24777.001u {charge/1u} 24778u {charge/1u} 24778.001u 0)

.subckt line in out c=60f
rdrive in out 2k $ row or column driver outside the slice
cline out 0 {c} $ estimated wire and gate load of the line
.ends line

* dark mantissa by a scaled exposure and transfer, then the real frame start
* the frame releases at 37 us, so check 1 starts at 16531 us and releases at 16537 us, and check 2 starts at 24781 us
vgrst s_grst_n 0 pwl(0 0 2u 0 2.003u {vddh} 35u {vddh} 35.003u 0 37u 0 37.003u {vddh})
varm s_arm_n 0 pwl(0 0 2u 0 2.003u {vdd} 35u {vdd} 35.003u 0 37u 0 37.003u {vdd})
vsh s_sh_n 0 pwl(0 {vddh} 34u {vddh} 34.003u 0 34.5u 0 34.503u {vddh})

* mantissa readout of row 0 and the column load
vrs s_rs 0 pwl(0 0 38u 0 38.003u {vddh} 48u {vddh} 48.003u 0
+ 16537u 0 16537.003u {vddh} 16538u {vddh} 16538.003u 0)
vld s_ld 0 pwl(0 0 38u 0 38.003u {vdd} 198u {vdd} 198.003u 0
+ 16537u 0 16537.003u {vdd} 16553u {vdd} 16553.003u 0)

* check 1 and its flag readout
vwake s_wake 0 pwl(0 0 16530u 0 16530.003u {vdd} 16536u {vdd} 16536.003u 0)
vboost s_boost 0 pwl(0 0 16531u 0 16531.003u {vdd} 16536u {vdd} 16536.003u 0)
vsrst s_srst_n 0 pwl(0 {vddh} 32u {vddh} 32.003u 0 33u 0 33.003u {vddh}
+ 16532u {vddh} 16532.003u 0 16533u 0 16533.003u {vddh})
vcmp s_cmp_en 0 pwl(0 0 16533u 0 16533.003u {vdd} 16536u {vdd} 16536.003u 0)
veval s_eval 0 pwl(0 0 16534u 0 16534.003u {vdd} 16535u {vdd} 16535.003u 0)
vcrst s_crst_n 0 pwl(0 {vddh} 16536u {vddh} 16536.003u 0 16537u 0 16537.003u {vddh})

* flag writes and clears, the clear after the mantissa readout only on the cleared pixel
vwr_cleared s_wr_cleared 0 pwl(0 0 198u 0 198.003u {vddh} 199u {vddh} 199.003u 0
+ 16536u 0 16536.003u {vddh} 16537u {vddh} 16537.003u 0 16553u 0 16553.003u {vddh} 16554u {vddh} 16554.003u 0)
vclr_cleared s_clr_cleared 0 pwl(0 0 198u 0 198.003u {vdd} 199u {vdd} 199.003u 0
+ 16553u 0 16553.003u {vdd} 16554u {vdd} 16554.003u 0)
vwr_uncleared s_wr_uncleared 0 pwl(0 0
+ 16536u 0 16536.003u {vddh} 16537u {vddh} 16537.003u 0 16553u 0 16553.003u {vddh} 16554u {vddh} 16554.003u 0)
vclr_uncleared s_clr_uncleared 0 pwl(0 0
+ 16553u 0 16553.003u {vdd} 16554u {vdd} 16554.003u 0)

vlow s_low 0 0
vcode4 s_code4 0 {vdd}

xl_grst s_grst_n grst_n line c=80f
xl_arm s_arm_n arm_n line c=80f
xl_sh s_sh_n sh_n line c=80f
xl_srst s_srst_n srst_n line c=80f
xl_crst s_crst_n crst_n line c=80f
xl_cmp s_cmp_en cmp_en line c=80f
xl_eval s_eval eval line c=80f
xl_wr_cleared s_wr_cleared wr_cleared line c=80f
xl_clr_cleared s_clr_cleared clr_cleared line c=80f
xl_wr_uncleared s_wr_uncleared wr_uncleared line c=80f
xl_clr_uncleared s_clr_uncleared clr_uncleared line c=80f
xl_rs s_rs rs line c=10f
xl_ld s_ld ld line c=10f
xl_wake s_wake wake line c=10f
xl_boost s_boost boost line c=10f
xl_code4 s_code4 code4 line c=10f

* rail at middle code and one load leg for each pixel's column
xload col_cleared col_uncleared ld ld ibias nbias vdd vss column_load
xtrim code4 s_low s_low s_low s_low wake boost cmp_en vrail cmp_en_n vdd vddh vss trim_dac
ccol_cleared col_cleared vss 0.3p $ sixteen pixels and the column wire
ccol_uncleared col_uncleared vss 0.3p $ sixteen pixels and the column wire

xcleared pd_cleared col_cleared grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr_cleared clr_cleared rs vdd vddh vrail vss pixel
xuncleared pd_uncleared col_uncleared grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr_uncleared clr_uncleared rs vdd vddh vrail vss pixel

* x1 is the shutter of the extracted pixel, where Magic writes it first; a layout that renames it stops the
* deck. Cs is read from a cap_cmim of the same size, to which the 5.6 fF of wiring that the extraction gives
* cs is added.
xcs_reference cs_reference 0 cap_cmim w=7.47u l=7.47u
vcs_reference cs_reference 0 0

.control
save pd_cleared pd_uncleared v(xcleared.cs) v(xuncleared.cs)
save @n.xcleared.x1.nsg13_hv_pmos[ids] @n.xuncleared.x1.nsg13_hv_pmos[ids]
tran 10n 24782u 0 2u

let through_cleared = integ(@n.xcleared.x1.nsg13_hv_pmos[ids])
let through_uncleared = integ(@n.xuncleared.x1.nsg13_hv_pmos[ids])

* capacitance of pd from the known charges
meas tran before1_cleared find v(pd_cleared) at=241.9u
meas tran after1_cleared find v(pd_cleared) at=243.1u
meas tran before2_cleared find v(pd_cleared) at=16526.9u
meas tran after2_cleared find v(pd_cleared) at=16528.1u
meas tran before3_cleared find v(pd_cleared) at=16556.9u
meas tran after3_cleared find v(pd_cleared) at=16558.1u
meas tran before4_cleared find v(pd_cleared) at=24776.9u
meas tran after4_cleared find v(pd_cleared) at=24778.1u
meas tran before1_uncleared find v(pd_uncleared) at=241.9u
meas tran after1_uncleared find v(pd_uncleared) at=243.1u
meas tran before2_uncleared find v(pd_uncleared) at=16526.9u
meas tran after2_uncleared find v(pd_uncleared) at=16528.1u
let cpd_frame_cleared = charge/2*(1/(before1_cleared - after1_cleared) + 1/(before2_cleared - after2_cleared))
let cpd_interval_cleared = charge/2*(1/(before3_cleared - after3_cleared) + 1/(before4_cleared - after4_cleared))
let cpd_frame_uncleared = charge/2*(1/(before1_uncleared - after1_uncleared) + 1/(before2_uncleared - after2_uncleared))

* frame start to check 1
meas tran start_cleared find v(pd_cleared) at=37.1u
meas tran start_uncleared find v(pd_uncleared) at=37.1u
meas tran check_cleared find v(pd_cleared) at=16531u
meas tran check_uncleared find v(pd_uncleared) at=16531u
meas tran shutter_start_cleared find through_cleared at=37.1u
meas tran shutter_check_cleared find through_cleared at=16531u
meas tran shutter_start_uncleared find through_uncleared at=37.1u
meas tran shutter_check_uncleared find through_uncleared at=16531u
let injected = dim*(16531e-6 - 37.1e-6) + 2*charge
let gain_cleared = cpd_frame_cleared*(check_cleared - start_cleared) + injected
let gain_uncleared = cpd_frame_uncleared*(check_uncleared - start_uncleared) + injected
* magnitudes, because charge that leaks either way is an error on the stored value
let pd_error_mv_cleared = 1e3*abs(shutter_check_cleared - shutter_start_cleared)/cpd_frame_cleared
let pd_error_mv_uncleared = 1e3*abs(shutter_check_uncleared - shutter_start_uncleared)/cpd_frame_uncleared
let pd_total_error_mv_cleared = 1e3*abs(gain_cleared)/cpd_frame_cleared
let pd_total_error_mv_uncleared = 1e3*abs(gain_uncleared)/cpd_frame_uncleared

* release of check 1 to check 2, cleared pixel
* pd's gain is its slope less the known injected charge, and Cs's loss is taken on cap_cmim and its wire
meas tran release_pd find v(pd_cleared) at=16537.1u
meas tran next_pd find v(pd_cleared) at=24781u
meas tran shutter_release find through_cleared at=16537.1u
meas tran shutter_next find through_cleared at=24781u
meas tran cleared_cs find v(xcleared.cs) at=16554.1u
meas tran next_cs find v(xcleared.cs) at=24781u
let cs_cap = @c.xcs_reference.c1[capacitance] + 5.6e-15
let pd_gain_fc = 1e15*abs(cpd_interval_cleared*(next_pd - release_pd) + dim*(24781e-6 - 16537.1e-6) + 2*charge)
let shutter_gain_fc = 1e15*abs(shutter_next - shutter_release)
let cs_loss_fc = 1e15*cs_cap*abs(cleared_cs - next_cs)

* sequence checks: dark mantissa stored, cleared or kept, both pixels above the trip at check 1, Cs low after the flag readout
meas tran mantissa_v find v(xcleared.cs) at=37.1u
meas tran after_clear find v(xcleared.cs) at=200u
meas tran kept find v(xuncleared.cs) at=16530u
meas tran flag_cleared find v(xcleared.cs) at=16537.9u
meas tran flag_uncleared find v(xuncleared.cs) at=16537.9u
meas tran low_uncleared find v(xuncleared.cs) at=16554.1u
let sequence_ok = (after_clear lt 0.1) and (kept gt 1.5) and (flag_cleared gt supply_high - 0.2) and (flag_uncleared gt supply_high - 0.2) and (cleared_cs lt 0.1) and (low_uncleared lt 0.1)

let cpd_ff = 1e15*cpd_frame_cleared
let cs_ff = 1e15*cs_cap
echo "pd_gain_fc = $&pd_gain_fc"
echo "shutter_gain_fc = $&shutter_gain_fc"
echo "cs_loss_fc = $&cs_loss_fc"
echo "pd_error_mv_cleared = $&pd_error_mv_cleared"
echo "pd_error_mv_uncleared = $&pd_error_mv_uncleared"
echo "pd_total_error_mv_cleared = $&pd_total_error_mv_cleared"
echo "pd_total_error_mv_uncleared = $&pd_total_error_mv_uncleared"
echo "cpd_ff = $&cpd_ff"
echo "cs_ff = $&cs_ff"
echo "mantissa_v = $&mantissa_v"
echo "sequence_ok = $&sequence_ok"
.endc

.end
