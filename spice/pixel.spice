* molsnap pixel

.subckt pixel pd col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs vdd vddh vrail vss

* photodiode and reset
xdpd vss pd dpantenna w=7u l=7u $ p+ to n-well junction, 49 um2 gives about 28 of the 32 fF on pd
xgrst pd grst_n vdd vddh sg13_hv_pmos w=0.3u l=0.45u $ resets 30 fF in well under 1 us, gate at vddh keeps it deep off
* crst switches at the supply end, so its edges kick rmid and never the pd of a pixel whose latch is clear
xcrst rmid crst_n vdd vddh sg13_hv_pmos w=0.3u l=0.45u $ same as global reset, series with the latch branch
xlrst pd qb rmid vddh sg13_hv_pmos w=0.3u l=0.45u $ opened by the latch, minimum width for little coupling into pd
cpdw pd vss 1f $ estimated wire on pd

* input clamp
* thin-oxide gates leak about 1 nA/um2 at 1.2 V, so pd never touches an lv gate while it integrates.
* during a check the clamp gate sits at vrail and conducts only where pd lies below vrail - vt, pulling the precharged pdx low.
* the clamp opens only while the latch still calls for reset, so an exempt pixel whose pd later falls
* below the trip never takes the precharge of pdx
xrailp railm cmp_en_n vrail vddh sg13_hv_pmos w=0.3u l=0.45u $ copies the trimmed rail onto the clamp gate, hv because the rail runs above vdd
xrailg cmp_rail qb railm vddh sg13_hv_pmos w=0.3u l=0.45u $ in series, off once the latch has cleared
xrailn cmp_rail cmp_en_n vss vss sg13_hv_nmos w=0.3u l=0.45u $ holds the clamp off between checks
xrailq cmp_rail qb vss vss sg13_hv_nmos w=0.3u l=0.45u $ holds the clamp off in an exempt pixel
xclamp pdx cmp_rail pd vss sg13_hv_nmos w=0.45u l=10u $ its threshold sets the trip, 4.5 um2 keeps its vt spread near 3 mV, narrow for little gate coupling into pd
xpre pdx cmp_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, precharges the few fF of pdx between checks

* stacked sleep inverter
xwakep wake_n cmp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, turns cmp_en into the headers' gate level
xwaken wake_n cmp_en vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xhead1 h1 wake_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ sleep header, wide so the pmos side sets the trip
xp1 out1 pdx h1 vdd sg13_lv_pmos w=1u l=0.13u $ strong against the starved footer, trips 0.6 V above ground even at slow
xn1 out1 pdx f1 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum gate keeps pdx small, so near-trip pixels lose little charge
xfoot1 f1 cmp_en vss vss sg13_lv_nmos w=0.15u l=16u $ starved footer, about 0.2 uA, lifts the trip towards vdd - vt
* out1 is held low while asleep, so waking never kicks pdx down through the input pair's overlap
xpark1 out1 wake_n vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, parks out1 low between checks

* second stage, high when pd is above the trip
xhead2 h2 wake_n vdd vdd sg13_lv_pmos w=0.15u l=2u $ long header limits the current while out1 passes mid-rail
xp2 out2 out1 h2 vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum
xn2 out2 out1 f2 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xfoot2 f2 cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u $ sleep footer

* decision latch, q high calls for reset
xlatp1 q qb vdd vdd sg13_lv_pmos w=0.15u l=1u $ weak keeper so that the clear stack wins
xlatn1 q qb vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper so that arm wins
xlatp2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ long for low leakage
xlatn2 qb q vss vss sg13_lv_nmos w=0.15u l=0.5u $ long for low leakage
xarm q arm_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ four times the keeper strength, sets reset at frame start
* out2 sits at the top of the clear stack, so its wake-up edge can not pull the stack node below vss under eval
xabove q out2 clrm vss sg13_lv_nmos w=0.3u l=0.13u $ clear stack, opened only above the trip
xeval clrm eval vss vss sg13_lv_nmos w=0.3u l=0.13u $ clear stack, overpowers the 0.15/1 keeper

* storage
xcs cs vss cap_cmim w=7.47u l=7.47u $ 85 fF sets the transfer gain near 0.26
ccsw cs vss 1f $ estimated wire on cs
xsrst1 sm srst_n vddh vddh sg13_hv_pmos w=0.3u l=1u $ stacked pair, always at vgs = 0 when off
xsrst2 cs srst_n sm vddh sg13_hv_pmos w=0.3u l=1u $ long so that the stack leaks under 0.1 pA at mantissa levels
xshut cs sh_n pd vddh sg13_hv_pmos w=0.3u l=2u $ pmos passes pd from 0 V to vdd without a threshold loss, long because cs waits above vddh during flag reads

* flag write
xwr cs wr fw vss sg13_hv_nmos w=0.3u l=1u $ long for low leakage from cs while a mantissa waits
xflag fw q vss vss sg13_hv_nmos w=0.3u l=0.45u $ discharges 85 fF within 0.1 us at a 1.2 V gate
xclr fw clr vss vss sg13_hv_nmos w=0.3u l=0.45u $ clears cs in every pixel

* follower and row select
xsf vddh cs sf vss sg13_hv_nmos w=0.83u l=0.45u $ gm/id 14 at 1.5 uA, 0.71 V of vgs leaves the load headroom at slow
xrs sf rs col vss sg13_hv_nmos w=3.21u l=0.45u $ gm/id 18 at the leg's 2.5 uA peak, so its drop hardly changes with the level

.ends pixel
