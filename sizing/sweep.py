#!/usr/bin/env python3
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
OUT = ROOT / "build" / "sizing"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

MOS_KINDS = {
    "sg13_lv_nmos": "lv_nmos",
    "sg13_lv_pmos": "lv_pmos",
    "sg13_hv_nmos": "hv_nmos",
    "sg13_hv_pmos": "hv_pmos",
}


class SweepError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise SweepError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def microns(text):
    return round(number(text) * 1e6, 4)


def elements(deck):
    found = {}
    for line in (HERE / deck).read_text().splitlines():
        if line.lower().startswith(".control"):
            break
        words = line.split()
        if not words or words[0][0] not in "xvce":
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        found[words[0].lower()] = {"nodes": nodes, "params": params}
    return found


def run(deck):
    env = dict(os.environ)
    if "PDK_ROOT" not in env:
        raise SweepError("PDK_ROOT is not set")
    result = subprocess.run(
        ["ngspice", "-b", str(HERE / deck)],
        cwd=OUT, env=env, capture_output=True, text=True, timeout=120,
    )
    log = result.stdout + result.stderr
    (OUT / f"{Path(deck).stem}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise SweepError(f"ngspice failed on {deck}, see build/sizing/{Path(deck).stem}.log")
    return log


def columns(path):
    lines = (OUT / path).read_text().split("\n")
    names = lines[0].split()
    # wrdata repeats the scale column, so only the first copy of a name is kept
    first = {name: names.index(name) for name in names}
    data = {name: [] for name in first}
    for line in lines[1:]:
        values = line.split()
        if not values:
            continue
        if len(values) != len(names):
            raise SweepError(f"ragged row in {path}")
        for name, index in first.items():
            data[name].append(float(values[index]))
    return data


def printed(log, names):
    found = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"ngspice printed no {', '.join(missing)}")
    return found


def write(name, header, rows):
    with open(OUT / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    return name


def mos_tables():
    run("mos.sp")
    data = {"lv": columns("lv.dat"), "hv": columns("hv.dat")}
    rows = {kind: [] for kind in MOS_KINDS.values()}

    for name, element in elements("mos.sp").items():
        model = element["nodes"][-1] if element["nodes"] else ""
        if model not in MOS_KINDS:
            continue
        kind = MOS_KINDS[model]
        sweep = data[kind[:2]]
        width_um = microns(element["params"]["w"])
        length_um = microns(element["params"]["l"])
        probe = f"@n.{name}.n{model}"
        ids, gm, gds, cgg = (sweep[f"{probe}[{q}]"] for q in ("ids", "gm", "gds", "cgg"))
        for vgs, i, g, go, c in zip(sweep["v-sweep"], ids, gm, gds, cgg):
            i, g, go, c = abs(i), abs(g), abs(go), abs(c)
            if i <= 0 or go <= 0:
                continue
            rows[kind].append([length_um, round(vgs, 4), i / width_um, g / i, g / go, c / width_um])

    header = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w"]
    return [write(f"{kind}.csv", header, sorted(table)) for kind, table in rows.items()]


def switch_table():
    run("switch.sp")
    data = columns("switch.dat")
    parts = elements("switch.sp")
    rows = []

    for name, element in parts.items():
        if not name.startswith("v") or name in ("vdd", "vin"):
            continue
        node = element["nodes"][0]
        members = [p for p in parts.values() if p["nodes"][0] == node and p["nodes"][-1] in MOS_KINDS]
        kinds = sorted(MOS_KINDS[p["nodes"][-1]] for p in members)
        device = "lv_tg" if kinds == ["lv_nmos", "lv_pmos"] else kinds[0]
        width_um = microns(members[0]["params"]["w"])
        length_um = microns(members[0]["params"]["l"])
        drop = number(element["nodes"][2])
        for vin, current in zip(data["v-sweep"], data[f"{name}#branch"]):
            rows.append([device, length_um, width_um, round(vin, 4), drop / abs(current)])

    return [write("switch.csv", ["device", "l_um", "w_um", "vin", "r_ohm"], sorted(rows))]


def inverter_table():
    parts = elements("inverter.sp")
    loads = [e["nodes"][0] for n, e in parts.items() if n.startswith("c")]
    figures = printed(run("inverter.sp"), [f"{edge}_{node}" for node in loads for edge in ("fall", "rise")])
    rows = []

    for name, element in parts.items():
        if not name.startswith("c"):
            continue
        node = element["nodes"][0]
        devices = {p["nodes"][-1]: p for p in parts.values() if p["nodes"][0] == node and p["nodes"][-1] in MOS_KINDS}
        nmos = next(p for m, p in devices.items() if m.endswith("nmos"))
        pmos = next(p for m, p in devices.items() if m.endswith("pmos"))
        device = MOS_KINDS[next(iter(devices))][:2]
        rows.append([
            device,
            microns(nmos["params"]["w"]),
            microns(pmos["params"]["w"]),
            microns(nmos["params"]["l"]),
            float(f"{number(element['nodes'][2]):.6g}"),
            figures[f"fall_{node}"],
            figures[f"rise_{node}"],
        ])

    header = ["device", "wn_um", "wp_um", "l_um", "load_f", "fall_s", "rise_s"]
    return [write("inverter.csv", header, sorted(rows))]


def passive_tables():
    parts = {n: e for n, e in elements("passives.sp").items() if n[:2] in ("xr", "xc")}
    names = [("res_" if n.startswith("xr") else "cap_") + n[2:] for n in parts]
    figures = printed(run("passives.sp"), names)
    resistors, capacitors = [], []

    for (name, element), figure in zip(parts.items(), names):
        row = [microns(element["params"]["w"]), microns(element["params"]["l"]), figures[figure]]
        (resistors if name.startswith("xr") else capacitors).append(row)

    return [
        write("rhigh.csv", ["w_um", "l_um", "r_ohm"], sorted(resistors)),
        write("cmim.csv", ["w_um", "l_um", "c_f"], sorted(capacitors)),
    ]


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    written = []
    for step in (mos_tables, switch_table, inverter_table, passive_tables):
        written += step()
    for name in written:
        print(f"build/sizing/{name}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"sweep: {error}")
