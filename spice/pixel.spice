* molsnap pixel

.subckt pixel pd col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs vdd vddh vrail vss

* photodiode and reset
xdpd vss pd dpantenna w=6.5u l=6.5u $ p+ to n-well junction, 42 um2 gives about 24 fF, the rest of pd is the input gate and the switches
xgrst pd grst_n vdd vddh sg13_hv_pmos w=0.3u l=0.45u $ resets 30 fF in well under 1 us, gate at vddh keeps it deep off
* crst switches at the supply end, so its edges kick rmid and never the pd of a pixel whose latch is clear
xcrst rmid crst_n vdd vddh sg13_hv_pmos w=0.3u l=0.45u $ same as global reset, series with the latch branch
xlrst pd qb rmid vddh sg13_hv_pmos w=0.3u l=0.45u $ opened by the latch, minimum width for little coupling into pd

* comparator
* pd only ever sees a thick-oxide gate, so the check takes no charge from it and a pixel that is not
* reset keeps its level. the input's source and well follow the trimmed rail while the latch calls for
* reset, so the rail sets the trip with a sensitivity of one.
xrailp railm cmp_en_n vrail vddh sg13_hv_pmos w=0.3u l=0.45u $ rail header, hv because the rail runs above vdd
xrailg cmp_rail qb railm vddh sg13_hv_pmos w=0.3u l=0.45u $ in series, off once the latch has cleared
xrailn cmp_rail cmp_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u $ grounds the input's source and well between checks
xrailq cmp_rail qb vss vss sg13_hv_nmos w=0.3u l=0.45u $ grounds them in an exempt pixel
xin pdx pd cmp_rail cmp_rail sg13_hv_pmos w=1.2u l=0.6u $ 0.72 um2 keeps its vt spread near 5 mV, w/l 2 puts the trip at vdd/2 within 3 codes of the middle
xfoot1 pdx vdd foot1 vss sg13_hv_nmos w=0.3u l=10u $ starved pull-down of about 0.1 uA at tt, the current the input must beat: four 10 um stages in series act as one 40 um channel and fold into the 16 um pitch
xfoot2 foot1 vdd foot2 vss sg13_hv_nmos w=0.3u l=10u $ second of the four footer stages
xfoot3 foot2 vdd foot3 vss sg13_hv_nmos w=0.3u l=10u $ third of the four footer stages
xfoot4 foot3 vdd vss vss sg13_hv_nmos w=0.3u l=10u $ last of the four footer stages

* decision
* pdx follows the rail when pd is below the trip, so it drives thick-oxide gates only
xsensep out1 pdx senseh vdd sg13_hv_pmos w=0.3u l=0.45u $ minimum, a long channel on pdx would couple its swing into out1
xsenselim senseh vss vdd vdd sg13_hv_pmos w=0.3u l=4u $ always on, limits the crowbar current of a pixel at the trip to about 1 uA
xsensen out1 pdx vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum hv, out1 falls once pdx passes its threshold
* pdx swings the whole rail within a few ns at the wake and at sleep, and the sense pair's overlap would
* throw out1 0.25 V past its supply without a load of its own
xout1c vss out1 vss vss sg13_hv_nmos w=1u l=2u $ about 9 fF of thick-oxide gate, holds out1 within 40 mV of its supply in the frame and leaks nothing

* decision latch, q high calls for reset
xlatp1 q qb vdd vdd sg13_lv_pmos w=0.15u l=1u $ weak keeper so that the clear stack wins
xlatn1 q qb vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper so that arm wins
xlatp2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ long for low leakage
xlatn2 qb q vss vss sg13_lv_nmos w=0.15u l=0.5u $ long for low leakage
xarm q arm_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ four times the keeper strength, sets reset at frame start
xabove q out1 clrm vss sg13_lv_nmos w=0.3u l=0.13u $ clear stack, opened only above the trip
* eval with clr clears every latch once in the last window, so that no pixel reaches the transfer
* with the latch's reset device still on pd
xclrall q clr clrm vss sg13_lv_nmos w=0.3u l=0.13u $ same as the clear stack's upper device
xeval clrm eval vss vss sg13_lv_nmos w=0.3u l=0.13u $ clear stack, overpowers the 0.15/1 keeper
* clrm floats between evals, and the channels that clr and eval open on it lifted it 80 mV past vdd
xclrmc vss clrm vss vss sg13_hv_nmos w=1u l=1u $ about 4.5 fF of thick-oxide gate holds clrm within 36 mV of its supply in the frame

* storage
xcs cs vss cap_cmim w=7.47u l=7.47u $ 85 fF sets the transfer gain near 0.26
xsrst1 sm srst_n vddh vddh sg13_hv_pmos w=0.3u l=1u $ stacked pair, always at vgs = 0 when off
xsrst2 cs srst_n sm vddh sg13_hv_pmos w=0.3u l=1u $ long so that the stack leaks under 0.1 pA at mantissa levels
xshut cs sh_n pd vddh sg13_hv_pmos w=0.3u l=2u $ pmos passes pd from 0 V to vdd without a threshold loss, long because cs waits above vddh during flag reads

* flag write
xwr cs wr fw vss sg13_hv_nmos w=0.3u l=1u $ long for low leakage from cs while a mantissa waits
xflag fw q vss vss sg13_hv_nmos w=0.3u l=0.45u $ discharges 85 fF within 0.1 us at a 1.2 V gate
xclr fw clr vss vss sg13_hv_nmos w=0.3u l=0.45u $ clears cs in every pixel

* follower and row select
xsf vddh cs sf vss sg13_hv_nmos w=1.36u l=1u $ gm/id 11 at the leg's 1.6 to 1.7 uA (tt), 1 um long so that its drain hardly moves the gain
xrs sf rs col vss sg13_hv_nmos w=3.71u l=0.45u $ its drop rises from 1.8 to 4 mV with the level (tt) and offsets the follower's body effect

.ends pixel
