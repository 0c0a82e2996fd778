STORAGE = 85e-15

# the follower carries the leg's current, 1.6 to 1.7 uA at tt. At 0.45 um its drain lowered the gain
# near the dark level by about 1.2 %, at 1 um it hardly does
FOLLOWER_CURRENT = 1.6e-6
FOLLOWER_GM_ID = 11
FOLLOWER_LENGTH = 1.0

# the row switch's drop rises with the level and takes out the follower's body effect, which alone
# gives the dark level about 0.7 % more gain than the full swing
LEG_PEAK = 1.9e-6
SELECT_GM_ID = 20
HV_LENGTH = 0.45

# the kit's hv pmos spreads its threshold by 4.5 mV for 1 um2 of gate
HV_PMOS_AVT = 4.5e-3
INPUT_SIGMA = 5.3e-3

# w/l of the input against the footer's current puts the trip at vdd/2 near the middle code
# (one-check runs at tt, slow and fast)
INPUT_RATIO = 2.0
FOOTER_LENGTH = 40.0
# the footer is drawn as a stack of four equal stages, each under the 16 um pitch
FOOTER_STAGES = 4


def grid(value):
    return round(value, 2)


def sizes(tables):
    side = grid(tables.cmim_side(STORAGE))
    follower = grid(tables.width_for("hv_nmos", FOLLOWER_LENGTH, FOLLOWER_GM_ID, FOLLOWER_CURRENT))
    input_area = (HV_PMOS_AVT / INPUT_SIGMA) ** 2
    minimal = tables.minimal_inverter("hv")
    return {
        "xcs": {"w": side, "l": side},
        "xsf": {"w": follower, "l": FOLLOWER_LENGTH},
        "xrs": {"w": grid(tables.width_for("hv_nmos", HV_LENGTH, SELECT_GM_ID, LEG_PEAK)), "l": HV_LENGTH},
        "xin": {"w": grid((input_area * INPUT_RATIO) ** 0.5), "l": grid((input_area / INPUT_RATIO) ** 0.5)},
        **{f"xfoot{k}": {"w": minimal["wn"], "l": FOOTER_LENGTH / FOOTER_STAGES} for k in range(1, FOOTER_STAGES + 1)},
        "xsensen": {"w": minimal["wn"], "l": minimal["l"]},
    }
