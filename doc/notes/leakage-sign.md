# Leakage figures printed with their sign

cs_loss_fc was printed as Cs's fall from the end of the clear to check 2. A cleared Cs gains charge
through the storage reset stack (about 0.45 pA at fast), so the figure was negative (-3.39 fC at
fast) and, because the bench listed it in `as_printed`, signoff could not reject a negative value
against the row's lone maximum. A Cs that lost charge and one that gained charge faster than the
budget would both have passed.

The bench now prints the magnitude of every leakage figure (pd_gain_fc, shutter_gain_fc,
cs_loss_fc and the four pd errors), since charge that leaks in either direction is an error on the
stored value. `as_printed` keeps only pd_error_mv_cleared, whose fast-corner value of a few
microvolts would otherwise be read as a figure printed without its unit prefix.
