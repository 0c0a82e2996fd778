import math

VDD = 1.2
UNIT = {"w": 4.0, "l": 2.0}
UNIT_CURRENT = 0.25e-6
IDLE_UNITS = 1
MIRROR_RATIO = 7

# the legs' drains sit about 0.25 V above the reference diode's, so each unit carries a quarter more
LEG_GAIN = 1.25

LOAD_CURRENT = 17 * 0.2e-6
DROOP = 1.6e-3
RAIL_GM_ID = 25

# the follower's well sits at vddh, so the rail sees gm + gmb. gmb/gm is taken from the tap
# and rail steps of benches/dac.sp at tt (gain 0.724)
BODY_RATIO = 0.37
FOLLOWER_LENGTH = 0.45
# with gmb the rail sees about 27 uS/uA, a margin for the slow corner's lower bias
FOLLOWER_GM_ID = 19.5

STRING_CURRENT = 1e-6
# a step 1% over 10 mV leaves the span a few millivolts beyond the 310 mV it must cover
STEP = 10.1e-3
SEGMENTS = 32
MIDDLE_CODE = 16
RESISTOR_WIDTH = 1.0

# tap 16 is placed with benches/dac.sp, because the tables do not hold the follower's offset with
# its well at vddh. 0.462 V keeps every code's rail within 5 mV of the levels the trim was set up
# for, 1.107 to 1.425 V at tt, 1.100 to 1.381 V at slow and 1.107 to 1.452 V at fast.
MIDDLE_TAP = 0.462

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
CASCODE_GM_ID = 15
HV_MIN_WIDTH = 0.3

HEADER_LOAD = 40e-15
HEADER_DELAY = 1.5e-9

WAKE_CHARGE = 40e-15
WAKE_DIP = 50e-3

# single fingers wider than the swept 10 um come out of the models with a much higher threshold
FINGER = 10.0


def split(width):
    count = max(1, math.ceil(width / FINGER - 1e-9))
    return {"w": width / count, "m": count}


def boost_units():
    current = LOAD_CURRENT / (RAIL_GM_ID * DROOP)
    return math.ceil(current / (UNIT_CURRENT * LEG_GAIN * MIRROR_RATIO)) - IDLE_UNITS


def rail_current():
    return (IDLE_UNITS + boost_units()) * UNIT_CURRENT * LEG_GAIN * MIRROR_RATIO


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
    idle = IDLE_UNITS * UNIT_CURRENT * LEG_GAIN
    boost = boost_units() * UNIT_CURRENT * LEG_GAIN
    diode = split(tables.width_for("hv_pmos", HV_LENGTH, SOURCE_GM_ID, rail_current() / MIRROR_RATIO))
    return {
        "xidle": dict(UNIT, m=IDLE_UNITS),
        "xboost": dict(UNIT, m=boost_units()),
        "xshield": {"w": max(HV_MIN_WIDTH, tables.width_for("hv_nmos", HV_LENGTH, CASCODE_GM_ID, idle)), "l": HV_LENGTH},
        "xgate": {"w": max(HV_MIN_WIDTH, tables.width_for("hv_nmos", HV_LENGTH, CASCODE_GM_ID, boost)), "l": HV_LENGTH},
        "xdiode": {"w": diode["w"], "l": HV_LENGTH, "m": diode["m"]},
        "xsource": {"w": diode["w"], "l": HV_LENGTH, "m": diode["m"] * MIRROR_RATIO},
    }


def buffer(tables):
    current = rail_current()
    follower = split(tables.width_for("hv_pmos", FOLLOWER_LENGTH, FOLLOWER_GM_ID, current))
    side = tables.cmim_side(WAKE_CHARGE / WAKE_DIP)
    minimal = tables.minimal_inverter("hv")
    scale = math.ceil(tables.inverter_delay("hv", HEADER_LOAD) / HEADER_DELAY)
    return {
        "xfollow": {"w": follower["w"], "l": FOLLOWER_LENGTH, "m": follower["m"]},
        "xdecouple": {"w": side, "l": side},
        "xheadn": {"w": minimal["wn"] * scale, "l": minimal["l"]},
        "xheadp": {"w": minimal["wp"] * scale, "l": minimal["l"]},
    }


def sizes(tables):
    size = {}
    for part in (string, tree, bias, buffer):
        size.update(part(tables))
    return size
