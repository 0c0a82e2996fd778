.subckt column_load col col_rep ld ld_rep ibias nbias vdd vss

* reference
* ibias and nbias are one net, named twice because the trim buffer mirrors from nbias
rjoin ibias nbias 1 $ wire between the two pin names
xreference nbias nbias vss vss sg13_lv_nmos w=4u l=2u $ shared mirror unit, weak inversion at 0.25 uA, long L for matching

* col leg
* each leg is two reference units in series, twelve wide. The stack cuts the leg's rise with its line
* from 70 % to 29 % per volt (tt), and unlike one longer device it keeps the mirror ratio at every corner
xleg_col1 col nbias stack_col vss sg13_lv_nmos w=4u l=2u m=12 $ upper unit, 1.6 to 1.7 uA at tt over the frame's levels
xleg_col2 stack_col nbias tail_col vss sg13_lv_nmos w=4u l=2u m=12 $ lower unit, same size
xswitch_col tail_col ld vss vss sg13_lv_nmos w=1.43u l=0.13u $ source switch, 1 mV at the 1.9 uA that the leg draws with its line at 1 V

* col_rep leg
xleg_rep1 col_rep nbias stack_rep vss sg13_lv_nmos w=4u l=2u m=12 $ same stack as the col leg
xleg_rep2 stack_rep nbias tail_rep vss sg13_lv_nmos w=4u l=2u m=12 $ same stack as the col leg
xswitch_rep tail_rep ld_rep vss vss sg13_lv_nmos w=1.43u l=0.13u $ same source switch as the col leg

.ends
