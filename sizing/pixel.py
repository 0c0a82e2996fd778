STORAGE = 85e-15
FOLLOWER_CURRENT = 1.5e-6
FOLLOWER_GM_ID = 14

# the row switch's drop grows as its gate drive shrinks at high levels, so it is held near weak inversion
# at the leg's peak current, where that drop hardly changes with the level
LEG_PEAK = 2.5e-6
SELECT_GM_ID = 18
HV_LENGTH = 0.45

# the kit's hv nmos spreads its threshold by 7 mV for 1 um2 of gate
HV_NMOS_AVT = 7e-3
CLAMP_SIGMA = 3.3e-3
CLAMP_WIDTH = 0.45

FOOTER_LENGTH = 16.0


def grid(value):
    return round(value, 2)


def sizes(tables):
    side = grid(tables.cmim_side(STORAGE))
    follower = grid(tables.width_for("hv_nmos", HV_LENGTH, FOLLOWER_GM_ID, FOLLOWER_CURRENT))
    clamp_area = (HV_NMOS_AVT / CLAMP_SIGMA) ** 2
    minimal = tables.minimal_inverter("lv")
    return {
        "xcs": {"w": side, "l": side},
        "xsf": {"w": follower, "l": HV_LENGTH},
        "xrs": {"w": grid(tables.width_for("hv_nmos", HV_LENGTH, SELECT_GM_ID, LEG_PEAK)), "l": HV_LENGTH},
        "xclamp": {"w": CLAMP_WIDTH, "l": grid(clamp_area / CLAMP_WIDTH)},
        "xn1": {"w": minimal["wn"], "l": minimal["l"]},
        "xfoot1": {"w": minimal["wn"], "l": FOOTER_LENGTH},
        "xwakep": {"w": minimal["wp"], "l": minimal["l"]},
        "xwaken": {"w": minimal["wn"], "l": minimal["l"]},
    }
