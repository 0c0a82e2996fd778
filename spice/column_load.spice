.subckt column_load col col_rep ld ld_rep ibias nbias vdd vss

* reference
* ibias and nbias are one net, named twice because the trim buffer mirrors from nbias
rjoin ibias nbias 1 $ wire between the two pin names
xreference nbias nbias vss vss sg13_lv_nmos w=4u l=2u $ shared mirror unit, weak inversion at 0.25 uA, long L for matching

* col leg
xleg_col col nbias tail_col vss sg13_lv_nmos w=4u l=2u m=6 $ six units give 1.5 uA in weak inversion, saturated from about 0.1 V
xswitch_col tail_col ld vss vss sg13_lv_nmos w=1.88u l=0.13u $ source switch, 1 mV at the 2.5 uA that the leg draws with its line at 1 V

* col_rep leg
xleg_rep col_rep nbias tail_rep vss sg13_lv_nmos w=4u l=2u m=6 $ same six units as the col leg
xswitch_rep tail_rep ld_rep vss vss sg13_lv_nmos w=1.88u l=0.13u $ same source switch as the col leg

.ends
