"""Nodes of the column that touch a thin-oxide device, named as the frame bench saves them."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = {"vdd", "vss", "0"}

# instance paths of the blocks in benches/frame.sp, and the ports that the bench itself drives
BLOCKS = {
    "pixel": [f"xdut.xpix{p}" for p in range(16)] + ["xdut.xreplica.xpixel"],
    "trim_dac": ["xdut.xtrim"],
}
DRIVEN = {"arm_n", "eval", "clr", "cmp_en", "code0", "code1", "code2", "code3", "code4", "boost", "wake"}


class NetlistError(Exception):
    pass


def subcircuit(block):
    path = os.path.join(ROOT, "spice", f"{block}.spice")
    ports, devices, inside = None, [], False
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$", 1)[0].strip()
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt" and words[1] == block:
                ports, inside = words[2:], True
            elif words[0].lower().startswith(".ends"):
                inside = False
            elif inside and words[0].lower().startswith("x"):
                devices.append(words)
    if ports is None:
        raise NetlistError(f"no subcircuit {block} in {path}")
    return ports, devices


def lv_nodes(block):
    ports, devices = subcircuit(block)
    nodes = set()
    for words in devices:
        model = next((w for w in words[1:] if "=" not in w and w.startswith("sg13_")), None)
        if model in LV_MODELS:
            nodes.update(words[1:5])
    if not nodes:
        raise NetlistError(f"{block} has no thin-oxide device")
    inner = sorted(n for n in nodes if n not in SUPPLIES and n not in ports)
    outer = sorted(n for n in nodes if n in ports and n not in SUPPLIES and n not in DRIVEN)
    return inner, outer


def column_names():
    names = []
    for block, paths in BLOCKS.items():
        inner, outer = lv_nodes(block)
        for path in paths:
            names += [f"v({path}.{node})" for node in inner]
        names += [f"v({node})" for node in outer if f"v({node})" not in names]
    return names


if __name__ == "__main__":
    try:
        print(" ".join(column_names()))
    except (NetlistError, OSError) as error:
        sys.exit(f"lv_nodes: {error}")
