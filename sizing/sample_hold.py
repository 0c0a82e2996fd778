import math

HOLD = 0.5e-12
NEXT_STAGE = 50e-15

GATE_LENGTH = 1.0
PASS_RANGE = (0.2, 1.1)
TIME_CONSTANT = 40e-9
# the tables are typical, and the gate pair's worst point at the slow corner has about 1.8 times the resistance
SLOW_RESISTANCE = 1.8
SWITCH_GM_ID = 5

EDGE = 1e-9
FLAG_LOAD = 10e-15

# the slicer's trip was placed by sweeping it at tt, slow and fast against the pixel's flag levels,
# which the typical tables can not do, so its devices are fixed here
SLICER = {
    "xslice_drop": (2.0, 0.13),
    "xslice_p": (3.0, 0.13),
    "xslice_n": (0.15, 0.3),
    "xslice_enable": (0.5, 0.13),
    "xslice_park": (0.3, 0.13),
}


def gate_width(tables):
    # the multiplexer and the sample gate charge the hold capacitor in series
    per_gate = TIME_CONSTANT / (2 * (HOLD + NEXT_STAGE)) / SLOW_RESISTANCE
    return tables.switch_resistance("lv_tg", GATE_LENGTH, 1.0, *PASS_RANGE) / per_gate


def inverter(tables, load):
    minimal = tables.minimal_inverter("lv")
    scale = max(1, math.ceil(tables.inverter_delay("lv", load) / EDGE))
    return {"wn": minimal["wn"] * scale, "wp": minimal["wp"] * scale, "l": minimal["l"]}


def sizes(tables):
    width = gate_width(tables)
    size = {}
    for name in ("xmux_col", "xmux_rep", "xsample"):
        size[f"{name}_n"] = {"w": width, "l": GATE_LENGTH}
        size[f"{name}_p"] = {"w": width, "l": GATE_LENGTH}

    # sel_n drives an nmos gate on one side and a pmos gate on the other, smp_n one pmos gate
    nmos_gate = width * tables.cgg_per_width("lv_nmos", GATE_LENGTH, SWITCH_GM_ID)
    pmos_gate = width * tables.cgg_per_width("lv_pmos", GATE_LENGTH, SWITCH_GM_ID)
    for name, load in (("xsel_inv", nmos_gate + pmos_gate), ("xsmp_inv", pmos_gate), ("xflag", FLAG_LOAD)):
        stage = inverter(tables, load)
        size[f"{name}_n"] = {"w": stage["wn"], "l": stage["l"]}
        size[f"{name}_p"] = {"w": stage["wp"], "l": stage["l"]}

    side = float(tables.cmim_side(HOLD))
    size["xhold"] = {"w": side, "l": side}

    for name, (w, l) in SLICER.items():
        size[name] = {"w": w, "l": l}
    return size
