UNIT = {"w": 4.0, "l": 2.0}
UNIT_CURRENT = 0.25e-6
LEG_CURRENT = 1.5e-6
WEAK_INVERSION = 20

# two units in series carry about half of one unit's current, so a leg needs twice the units in each
# place. The lower unit holds the upper one's source, which cuts the leg's rise with its line from 70 %
# to 29 % per volt (tt)
STACK = 2

# the leg's current still rises to about 1.9 uA with its line at 1 V (fast)
LEG_PEAK = 1.9e-6
SWITCH_DROP = 1e-3
SWITCH_LENGTH = 0.13


def unit_gm_id(tables):
    density = UNIT_CURRENT / UNIT["w"]
    low, high = 2.0, 40.0
    while high > low:
        try:
            tables.current_density("lv_nmos", UNIT["l"], high)
            break
        except ValueError:
            high -= 0.5
    # current density falls as gm/id rises on the branch the tables keep
    for _ in range(60):
        middle = (low + high) / 2
        if tables.current_density("lv_nmos", UNIT["l"], middle) > density:
            low = middle
        else:
            high = middle
    return low


def switch_width(tables):
    # at the bottom of the swept range the gate pair conducts through its nmos alone
    per_micron = tables.switch_resistance("lv_tg", SWITCH_LENGTH, 1.0, 0.0, 0.05)
    return per_micron * LEG_PEAK / SWITCH_DROP


def sizes(tables):
    gm_id = unit_gm_id(tables)
    if gm_id < WEAK_INVERSION:
        raise ValueError(f"the mirror unit sits at gm/id {gm_id:.1f}, short of weak inversion")
    units = round(STACK * LEG_CURRENT / UNIT_CURRENT)
    switch = {"w": switch_width(tables), "l": SWITCH_LENGTH}
    result = {"xreference": dict(UNIT), "xswitch_col": dict(switch), "xswitch_rep": dict(switch)}
    for line in ("col", "rep"):
        for place in range(1, STACK + 1):
            result[f"xleg_{line}{place}"] = dict(UNIT, m=units)
    return result
