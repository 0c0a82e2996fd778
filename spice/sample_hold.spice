.subckt sample_hold col col_rep sel smp flag_en vout flag vdd vss

* complements
xsel_inv_p sel_n sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, its 16 fF of gate switches well under 1 ns
xsel_inv_n sel_n sel vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, same load
xsmp_inv_p smp_n smp vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, one pmos gate of load
xsmp_inv_n smp_n smp vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, same load

* multiplexer
xmux_col_n col sel_n colout vss sg13_lv_nmos w=1.01u l=1u $ long L lowers the threshold, so the pair passes 0.2 to 1.1 V at slow under 40 kOhm
xmux_col_p col sel colout vdd sg13_lv_pmos w=1.01u l=1u $ same area as the nmos, the pair's worst point stays mid-range
xmux_rep_n col_rep sel colout vss sg13_lv_nmos w=1.01u l=1u $ same pair as the col side
xmux_rep_p col_rep sel_n colout vdd sg13_lv_pmos w=1.01u l=1u $ same pair as the col side

* track and hold
xsample_n colout smp vout vss sg13_lv_nmos w=1.01u l=1u $ with the multiplexer, a 40 ns time constant on 0.55 pF at slow
xsample_p colout smp_n vout vdd sg13_lv_pmos w=1.01u l=1u $ equal gate area, so its channel charge partly cancels the nmos's at hold
xhold vout vss cap_cmim w=18.2u l=18.2u $ 0.5 pF, kT/C under 0.1 mV, and a flag swing still passes the trip within 0.3 us

* flag slicer
* the diode lowers the slicer's supply by a pmos threshold, so the trip rises with vdd and falls with the
* pmos threshold, as the kept flag does, where an nmos-skewed inverter would follow the nmos threshold the wrong way
xslice_drop head head vdd vdd sg13_lv_pmos w=2u l=0.13u $ its drop and the input pair's ratio set the trip midway at tt, slow and fast
xslice_p slice vout head vdd sg13_lv_pmos w=3u l=0.13u $ strong pull-up against the weak nmos, trip 0.34, 0.39 and 0.50 V at slow, tt and fast
xslice_n slice vout foot vss sg13_lv_nmos w=0.15u l=0.3u $ narrow and long, weak against the pull-up
xslice_enable foot flag_en vss vss sg13_lv_nmos w=0.5u l=0.13u $ several times the input device, barely moves the trip, little leakage
xslice_park slice flag_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, holds slice high while the footer is open
xflag_p flag slice vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, a logic input and its wire
xflag_n flag slice vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, same load

.ends
