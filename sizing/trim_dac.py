import math

VDD = 1.2
MIRROR_RATIO = 7

LOAD_CURRENT = 17 * 0.2e-6
DROOP = 1.6e-3
RAIL_GM_ID = 25

# charge that the rail hands the seventeen pixels at a wake, their inputs' source, well and pdx
# (wake_charge_fc of benches/dac.sp, 78 fC at tt and 90 fC at fast). The capacitor alone would dip
# by WAKE_DIP, and the follower holds the dip to about 15 mV.
WAKE_CHARGE = 90e-15
WAKE_DIP = 0.1
WAKE_RECOVERY = 50e-9

# the reference runs from vddh through its own rppd, so its current falls with vddh and the diode's
# threshold at the slow corner. The droop budget is met there, and tt and fast carry more.
SLOW_SHARE = 0.70
SLOW_VDDH = 1.65
REFERENCE_DROP = 1.15

# the follower's well sits at vddh, so the rail sees gm + gmb. gmb/gm is taken from the tap
# and rail steps of benches/dac.sp at tt (gain 0.724)
BODY_RATIO = 0.37
FOLLOWER_LENGTH = 0.45
# with gmb the rail sees about 27 uS/uA, a margin for the slow corner's lower bias
FOLLOWER_GM_ID = 19.5

# the string only runs while the rail is awake, so it carries enough current to settle the
# follower's gate within the wake cycle
STRING_CURRENT = 4e-6
# a step 1% over 10 mV leaves the span a few millivolts beyond the 310 mV it must cover
STEP = 10.1e-3
SEGMENTS = 32
MIDDLE_CODE = 16
RESISTOR_WIDTH = 1.0

# tap 16 is placed with the trim bench, because the tables do not hold the follower's offset with
# its well at vddh nor the comparator's trip. At 0.484 V the replica's trip at the trimmed code lies
# within 3 mV of vdd/2 at tt, slow and fast, which split the 9 to 11 mV step between them.
MIDDLE_TAP = 0.484

# half of the bottom resistor is rppd. rhigh rises by a third at slow and falls by a third at fast,
# rppd by a tenth, so the taps fall at slow and rise at fast by the part of the follower's offset
# drift that a string tracking vdd leaves
BOTTOM_RPPD_SHARE = 0.507
# the tables hold no rppd, so its typical resistance per um at 1 um width and its two contacts
# are taken from the kit (260 ohm per square)
RPPD_PER_UM = 258.0
RPPD_CONTACTS = 60.0

SWITCH_LENGTH = 0.13
SWITCH_PATH = 30e3
LEVELS = 5

HV_LENGTH = 0.45
SOURCE_GM_ID = 16

# switches in the reference and at the string's foot, wide enough that their drop hardly moves the
# current or the taps at a 1.08 V gate
ENABLE_WIDTH = 4.0
FOOT_WIDTH = 10.0
# the park's well sits at vddh, so with vdd 1.08 V and vddh 1.95 V a 1 um park gave about 76 kohm and
# the search's operating point did not converge. 4 um holds the rail there as firmly as 1 um at tt.
PARK_WIDTH = 4.0

HEADER_LOAD = 40e-15
HEADER_DELAY = 1.5e-9

# single fingers wider than the swept 10 um come out of the models with a much higher threshold
FINGER = 10.0


def split(width):
    count = max(1, math.ceil(width / FINGER - 1e-9))
    return {"w": width / count, "m": count}


def slow_current():
    droop = LOAD_CURRENT / (RAIL_GM_ID * DROOP)
    charge = WAKE_CHARGE / WAKE_RECOVERY
    return max(droop, charge)


def rail_current():
    return slow_current() / SLOW_SHARE


def follower_gain(tables):
    own = 1 / tables.gain_at("hv_pmos", FOLLOWER_LENGTH, FOLLOWER_GM_ID)
    source = SOURCE_GM_ID / FOLLOWER_GM_ID / tables.gain_at("hv_pmos", HV_LENGTH, SOURCE_GM_ID)
    return 1 / (1 + BODY_RATIO + own + source)


def tap_step(tables):
    return STEP / follower_gain(tables)


def tap_range(tables):
    step = tap_step(tables)
    return MIDDLE_TAP - MIDDLE_CODE * step, MIDDLE_TAP + (SEGMENTS - 1 - MIDDLE_CODE) * step


def rppd_length(resistance):
    if resistance <= RPPD_CONTACTS:
        raise ValueError(f"{resistance} ohm is below the contact resistance of a 1 um rppd")
    return (resistance - RPPD_CONTACTS) / RPPD_PER_UM


def string(tables):
    segment = tap_step(tables) / STRING_CURRENT
    bottom = tap_range(tables)[0] / STRING_CURRENT
    top = VDD / STRING_CURRENT - bottom - SEGMENTS * segment
    size = {
        "xtop": {"w": RESISTOR_WIDTH, "l": tables.rhigh_length(RESISTOR_WIDTH, top)},
        "xbottom": {"w": RESISTOR_WIDTH, "l": tables.rhigh_length(RESISTOR_WIDTH, bottom * (1 - BOTTOM_RPPD_SHARE))},
        "xbottom_rppd": {"w": RESISTOR_WIDTH, "l": rppd_length(bottom * BOTTOM_RPPD_SHARE)},
    }
    for k in range(SEGMENTS):
        size[f"xseg{k}"] = {"w": RESISTOR_WIDTH, "l": tables.rhigh_length(RESISTOR_WIDTH, segment)}
    return size


def tree(tables):
    low, high = tap_range(tables)
    width = tables.switch_resistance("lv_tg", SWITCH_LENGTH, 1.0, low, high) * LEVELS / SWITCH_PATH
    size = {}
    for level in range(LEVELS):
        for k in range(SEGMENTS >> level):
            size[f"xsw{level}_{k}n"] = {"w": width, "l": SWITCH_LENGTH}
            size[f"xsw{level}_{k}p"] = {"w": width, "l": SWITCH_LENGTH}
    minimal = tables.minimal_inverter("lv")
    for level in range(LEVELS):
        size[f"xinv{level}n"] = {"w": minimal["wn"], "l": minimal["l"]}
        size[f"xinv{level}p"] = {"w": minimal["wp"], "l": minimal["l"]}
    return size


def bias(tables):
    reference = rail_current() / MIRROR_RATIO
    diode = split(tables.width_for("hv_pmos", HV_LENGTH, SOURCE_GM_ID, reference))
    return {
        "xreference": {"w": RESISTOR_WIDTH, "l": rppd_length(REFERENCE_DROP / reference)},
        "xenable": {"w": ENABLE_WIDTH, "l": HV_LENGTH},
        "xdiode": {"w": diode["w"], "l": HV_LENGTH, "m": diode["m"]},
        "xsource": {"w": diode["w"], "l": HV_LENGTH, "m": diode["m"] * MIRROR_RATIO},
    }


def buffer(tables):
    follower = split(tables.width_for("hv_pmos", FOLLOWER_LENGTH, FOLLOWER_GM_ID, slow_current()))
    side = tables.cmim_side(WAKE_CHARGE / WAKE_DIP)
    minimal = tables.minimal_inverter("hv")
    scale = math.ceil(tables.inverter_delay("hv", HEADER_LOAD) / HEADER_DELAY)
    return {
        "xfollow": {"w": follower["w"], "l": FOLLOWER_LENGTH, "m": follower["m"]},
        "xdecouple": {"w": side, "l": side},
        "xheadn": {"w": minimal["wn"] * scale, "l": minimal["l"]},
        "xheadp": {"w": minimal["wp"] * scale, "l": minimal["l"]},
        "xpark": {"w": PARK_WIDTH, "l": HV_LENGTH},
        "xfoot": {"w": FOOT_WIDTH, "l": HV_LENGTH},
    }


def sizes(tables):
    size = {}
    for part in (string, tree, bias, buffer):
        size.update(part(tables))
    return size
