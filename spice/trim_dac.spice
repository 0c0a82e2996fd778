.subckt trim_dac code4 code3 code2 code1 code0 wake boost cmp_en vrail cmp_en_n vdd vddh vss

* code complements
xinv0n code0_n code0 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimal, charges its switch gates in well under a nanosecond
xinv0p code0_n code0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ minimal, twice the nmos width
xinv1n code1_n code1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimal, charges its switch gates in well under a nanosecond
xinv1p code1_n code1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ minimal, twice the nmos width
xinv2n code2_n code2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimal, charges its switch gates in well under a nanosecond
xinv2p code2_n code2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ minimal, twice the nmos width
xinv3n code3_n code3 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimal, charges its switch gates in well under a nanosecond
xinv3p code3_n code3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ minimal, twice the nmos width
xinv4n code4_n code4 vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimal, charges its switch gates in well under a nanosecond
xinv4p code4_n code4 vdd vdd sg13_lv_pmos w=0.30u l=0.13u $ minimal, twice the nmos width

* string
xtop vdd tap32 vss rhigh w=1.00u l=83.29u $ holds the taps at 0.26 to 0.69 V at tt, 0.8 V below the rail, same width as the segments so the ratio holds over process
xseg31 tap32 tap31 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg30 tap31 tap30 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg29 tap30 tap29 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg28 tap29 tap28 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg27 tap28 tap27 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg26 tap27 tap26 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg25 tap26 tap25 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg24 tap25 tap24 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg23 tap24 tap23 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg22 tap23 tap22 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg21 tap22 tap21 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg20 tap21 tap20 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg19 tap20 tap19 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg18 tap19 tap18 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg17 tap18 tap17 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg16 tap17 tap16 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg15 tap16 tap15 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg14 tap15 tap14 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg13 tap14 tap13 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg12 tap13 tap12 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg11 tap12 tap11 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg10 tap11 tap10 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg9 tap10 tap9 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg8 tap9 tap8 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg7 tap8 tap7 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg6 tap7 tap6 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg5 tap6 tap5 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg4 tap5 tap4 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg3 tap4 tap3 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg2 tap3 tap2 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg1 tap2 tap1 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xseg0 tap1 tap0 vss rhigh w=1.00u l=2.25u $ 3.49 kohm, 13.9 mV a tap at 4 uA and a 10.1 mV rail step through the follower gain of 0.724
xbottom tap0 base vss rhigh w=1.00u l=21.66u $ lifts tap 0 to 0.26 V with the rppd below
xbottom_rppd base foot vss rppd w=1.00u l=128.06u $ rppd drifts a third as much as rhigh over the corners, so half the bottom in rppd tilts the taps against the follower's drift

* tree level 0
xsw0_0n tap0 code0_n mux1_0 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_0p tap0 code0 mux1_0 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_1n tap1 code0 mux1_0 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_1p tap1 code0_n mux1_0 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_2n tap2 code0_n mux1_1 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_2p tap2 code0 mux1_1 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_3n tap3 code0 mux1_1 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_3p tap3 code0_n mux1_1 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_4n tap4 code0_n mux1_2 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_4p tap4 code0 mux1_2 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_5n tap5 code0 mux1_2 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_5p tap5 code0_n mux1_2 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_6n tap6 code0_n mux1_3 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_6p tap6 code0 mux1_3 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_7n tap7 code0 mux1_3 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_7p tap7 code0_n mux1_3 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_8n tap8 code0_n mux1_4 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_8p tap8 code0 mux1_4 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_9n tap9 code0 mux1_4 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_9p tap9 code0_n mux1_4 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_10n tap10 code0_n mux1_5 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_10p tap10 code0 mux1_5 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_11n tap11 code0 mux1_5 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_11p tap11 code0_n mux1_5 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_12n tap12 code0_n mux1_6 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_12p tap12 code0 mux1_6 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_13n tap13 code0 mux1_6 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_13p tap13 code0_n mux1_6 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_14n tap14 code0_n mux1_7 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_14p tap14 code0 mux1_7 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_15n tap15 code0 mux1_7 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_15p tap15 code0_n mux1_7 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_16n tap16 code0_n mux1_8 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_16p tap16 code0 mux1_8 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_17n tap17 code0 mux1_8 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_17p tap17 code0_n mux1_8 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_18n tap18 code0_n mux1_9 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_18p tap18 code0 mux1_9 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_19n tap19 code0 mux1_9 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_19p tap19 code0_n mux1_9 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_20n tap20 code0_n mux1_10 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_20p tap20 code0 mux1_10 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_21n tap21 code0 mux1_10 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_21p tap21 code0_n mux1_10 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_22n tap22 code0_n mux1_11 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_22p tap22 code0 mux1_11 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_23n tap23 code0 mux1_11 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_23p tap23 code0_n mux1_11 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_24n tap24 code0_n mux1_12 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_24p tap24 code0 mux1_12 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_25n tap25 code0 mux1_12 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_25p tap25 code0_n mux1_12 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_26n tap26 code0_n mux1_13 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_26p tap26 code0 mux1_13 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_27n tap27 code0 mux1_13 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_27p tap27 code0_n mux1_13 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_28n tap28 code0_n mux1_14 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_28p tap28 code0 mux1_14 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_29n tap29 code0 mux1_14 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_29p tap29 code0_n mux1_14 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_30n tap30 code0_n mux1_15 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_30p tap30 code0 mux1_15 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw0_31n tap31 code0 mux1_15 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw0_31p tap31 code0_n mux1_15 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps

* tree level 1
xsw1_0n mux1_0 code1_n mux2_0 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_0p mux1_0 code1 mux2_0 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_1n mux1_1 code1 mux2_0 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_1p mux1_1 code1_n mux2_0 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_2n mux1_2 code1_n mux2_1 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_2p mux1_2 code1 mux2_1 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_3n mux1_3 code1 mux2_1 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_3p mux1_3 code1_n mux2_1 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_4n mux1_4 code1_n mux2_2 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_4p mux1_4 code1 mux2_2 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_5n mux1_5 code1 mux2_2 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_5p mux1_5 code1_n mux2_2 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_6n mux1_6 code1_n mux2_3 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_6p mux1_6 code1 mux2_3 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_7n mux1_7 code1 mux2_3 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_7p mux1_7 code1_n mux2_3 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_8n mux1_8 code1_n mux2_4 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_8p mux1_8 code1 mux2_4 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_9n mux1_9 code1 mux2_4 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_9p mux1_9 code1_n mux2_4 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_10n mux1_10 code1_n mux2_5 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_10p mux1_10 code1 mux2_5 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_11n mux1_11 code1 mux2_5 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_11p mux1_11 code1_n mux2_5 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_12n mux1_12 code1_n mux2_6 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_12p mux1_12 code1 mux2_6 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_13n mux1_13 code1 mux2_6 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_13p mux1_13 code1_n mux2_6 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_14n mux1_14 code1_n mux2_7 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_14p mux1_14 code1 mux2_7 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw1_15n mux1_15 code1 mux2_7 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw1_15p mux1_15 code1_n mux2_7 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps

* tree level 2
xsw2_0n mux2_0 code2_n mux3_0 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw2_0p mux2_0 code2 mux3_0 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw2_1n mux2_1 code2 mux3_0 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw2_1p mux2_1 code2_n mux3_0 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw2_2n mux2_2 code2_n mux3_1 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw2_2p mux2_2 code2 mux3_1 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw2_3n mux2_3 code2 mux3_1 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw2_3p mux2_3 code2_n mux3_1 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw2_4n mux2_4 code2_n mux3_2 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw2_4p mux2_4 code2 mux3_2 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw2_5n mux2_5 code2 mux3_2 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw2_5p mux2_5 code2_n mux3_2 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw2_6n mux2_6 code2_n mux3_3 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw2_6p mux2_6 code2 mux3_3 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw2_7n mux2_7 code2 mux3_3 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw2_7p mux2_7 code2_n mux3_3 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps

* tree level 3
xsw3_0n mux3_0 code3_n mux4_0 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw3_0p mux3_0 code3 mux4_0 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw3_1n mux3_1 code3 mux4_0 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw3_1p mux3_1 code3_n mux4_0 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw3_2n mux3_2 code3_n mux4_1 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw3_2p mux3_2 code3 mux4_1 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw3_3n mux3_3 code3 mux4_1 vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw3_3p mux3_3 code3_n mux4_1 vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps

* tree level 4
xsw4_0n mux4_0 code4_n select vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw4_0p mux4_0 code4 select vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps
xsw4_1n mux4_1 code4 select vss sg13_lv_nmos w=1.32u l=0.13u $ five in series stay under 30 kohm so a wake kick on the follower gate fades fast
xsw4_1p mux4_1 code4_n select vdd sg13_lv_pmos w=1.32u l=0.13u $ same width as the nmos, carries the upper taps

* string foot
* the foot opens while the rail sleeps, so every tap and the follower's gate rest at vdd and the
* follower is off against the parked rail
xfoot foot wake vss vss sg13_hv_nmos w=10.00u l=0.45u $ about 0.5 kohm at a 1.08 V gate, under 1 % of the bottom resistance

* rail follower
* the well sits at vddh, so the body effect lifts the offset with vddh - vrail and the rail keeps
* the lv follower's drift over the corners
xfollow vss select vrail vddh sg13_hv_pmos w=9.95u l=0.45u m=79 $ gm/id 19.5 at the slow corner's 85 uA, with gmb the load droop stays under 2 mV
xdecouple vrail vss cap_cmim w=24.44u l=24.44u $ 0.9 pF alone would dip 0.1 V under the 90 fC wake charge, and the follower holds it near 15 mV
xpark vrail boost vdd vddh sg13_hv_pmos w=4.00u l=0.45u $ holds the rail at vdd while the bias is off, so cmp_en_n stays high and the pixels' inputs grounded. 4 um because its well at vddh weakens it most at vdd 1.08 V with vddh 1.95 V

* follower bias
* the reference is the block's own, a diode and an rppd from vddh that only conduct with boost
xdiode mirror mirror vddh vddh sg13_hv_pmos w=8.82u l=0.45u m=8 $ gm/id 16 so the copy stays saturated with 0.2 V across it
xreference mirror reference vss rppd w=1.00u l=256.72u $ 67 kohm sets 17 uA at tt and 12 uA at slow, and rppd moves only a tenth over the corners
xenable reference boost vss vss sg13_hv_nmos w=4.00u l=0.45u $ wide enough that its drop at a 1.08 V gate hardly moves the current
xsource vrail mirror vddh vddh sg13_hv_pmos w=8.82u l=0.45u m=56 $ seven diodes, about 120 uA at tt and 85 uA at slow

* header drive
xheadn cmp_en_n cmp_en vss vss sg13_hv_nmos w=0.60u l=0.45u $ minimal hv inverter doubled for 1.5 ns into 40 fF, hv because vrail can pass 1.32 V
xheadp cmp_en_n cmp_en vrail vrail sg13_hv_pmos w=1.20u l=0.45u $ twice the nmos, held off by a vdd-level input
.ends
