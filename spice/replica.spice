* molsnap replica pixel

.subckt replica pd col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs frc vref vdd vddh vrail vss
xpixel pd col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs vdd vddh vrail vss pixel

* force switch
* the search opens the switch a whole cycle before the wake and the replica decides with pd floating, as an
* array pixel does. The gate falls through an rc of about 0.1 us, so the channel's charge leaves through
* vref and only the overlap kicks pd (about -4.6 mV).
xslow frc frc_slow vss rhigh w=0.5u l=200u $ about 0.3 Mohm with the cap below sets the 0.1 us fall
xslowc frc_slow vss cap_cmim w=10u l=10u $ 0.17 pF, still opens the switch within a third of the 1 us frc pulse
xforce pd frc_slow vref vss sg13_hv_nmos w=0.3u l=0.45u $ hv because the transfer lifts pd to 1.7 V at fast, minimum for the least charge on pd

* release kick
* the search keeps the highest code whose trip lies below the replica's pd, so it ends up to a whole step
* low. Once the switch is off, a pmos overlap lifts pd by about half a step, which centres that error
* on the target.
xkickp release frc_slow vddh vddh sg13_hv_pmos w=0.3u l=4u $ weak pull-up, so release rises only once frc_slow is below about 0.4 V and the switch is off
xkickn release frc_slow vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum
xkick pd release pd vddh sg13_hv_pmos w=0.5u l=0.45u $ off in both states, its two overlaps give +9.6 mV, net +4.0 to +6.0 mV with the switch's
.ends replica
