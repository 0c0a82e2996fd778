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
FOLLOWER_LENGTH = 0.25
FOLLOWER_GM_ID = 25

STRING_CURRENT = 1e-6
# a step 1% over 10 mV leaves the span a few millivolts beyond the 310 mV it must cover
STEP = 10.1e-3
SEGMENTS = 32
MIDDLE_CODE = 16
RESISTOR_WIDTH = 1.0

# the pixel's clamp trips about 0.6 V below its gate at tt, so the middle code sits 75 mV above vdd
RAIL_LIFT = 0.075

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
    current = LOAD_CURRENT / (FOLLOWER_GM_ID * DROOP)
    return math.ceil(current / (UNIT_CURRENT * LEG_GAIN * MIRROR_RATIO)) - IDLE_UNITS


def rail_current():
    return (IDLE_UNITS + boost_units()) * UNIT_CURRENT * LEG_GAIN * MIRROR_RATIO


def follower_gain(tables):
    own = 1 / tables.gain_at("lv_pmos", FOLLOWER_LENGTH, FOLLOWER_GM_ID)
    source = SOURCE_GM_ID / FOLLOWER_GM_ID / tables.gain_at("hv_pmos", HV_LENGTH, SOURCE_GM_ID)
    return 1 / (1 + own + source)


def tap_step(tables):
    return STEP / follower_gain(tables)


def tap_range(tables):
    middle = VDD + RAIL_LIFT - tables.vgs_at("lv_pmos", FOLLOWER_LENGTH, FOLLOWER_GM_ID)
    step = tap_step(tables)
    return middle - MIDDLE_CODE * step, middle + (SEGMENTS - 1 - MIDDLE_CODE) * step


def string(tables):
    segment = tap_step(tables) / STRING_CURRENT
    bottom = tap_range(tables)[0] / STRING_CURRENT
    top = VDD / STRING_CURRENT - bottom - SEGMENTS * segment
    size = {
        "xtop": {"w": RESISTOR_WIDTH, "l": tables.rhigh_length(RESISTOR_WIDTH, top)},
        "xbottom": {"w": RESISTOR_WIDTH, "l": tables.rhigh_length(RESISTOR_WIDTH, bottom)},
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
    follower = split(tables.width_for("lv_pmos", FOLLOWER_LENGTH, FOLLOWER_GM_ID, current))
    foot = split(tables.width_for("hv_pmos", HV_LENGTH, CASCODE_GM_ID, current))
    side = tables.cmim_side(WAKE_CHARGE / WAKE_DIP)
    minimal = tables.minimal_inverter("hv")
    scale = math.ceil(tables.inverter_delay("hv", HEADER_LOAD) / HEADER_DELAY)
    return {
        "xfollow": {"w": follower["w"], "l": FOLLOWER_LENGTH, "m": follower["m"]},
        "xfoot": {"w": foot["w"], "l": HV_LENGTH, "m": foot["m"]},
        "xdecouple": {"w": side, "l": side},
        "xheadn": {"w": minimal["wn"] * scale, "l": minimal["l"]},
        "xheadp": {"w": minimal["wp"] * scale, "l": minimal["l"]},
    }


def sizes(tables):
    size = {}
    for part in (string, tree, bias, buffer):
        size.update(part(tables))
    return size
