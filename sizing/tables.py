import csv
import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent.parent / "build" / "sizing"

MOS_DEVICES = ("lv_nmos", "lv_pmos", "hv_nmos", "hv_pmos")

COLUMNS = {
    "mos": ("l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w"),
    "switch": ("device", "l_um", "w_um", "vin", "r_ohm"),
    "inverter": ("device", "wn_um", "wp_um", "l_um", "load_f", "fall_s", "rise_s"),
    "rhigh": ("w_um", "l_um", "r_ohm"),
    "cmim": ("w_um", "l_um", "c_f"),
}


class TableError(Exception):
    pass


def read(path, columns):
    if not path.is_file():
        raise TableError(f"missing table {path}, run sizing/sweep.py")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != columns:
            raise TableError(f"{path.name} has columns {reader.fieldnames}, expected {list(columns)}")
        rows = []
        for line, row in enumerate(reader, start=2):
            parsed = {}
            for name, text in row.items():
                if name == "device":
                    parsed[name] = text
                    continue
                try:
                    value = float(text)
                except (TypeError, ValueError):
                    raise TableError(f"{path.name} line {line}: {name} is {text!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path.name} line {line}: {name} is {text!r}")
                parsed[name] = value
            rows.append(parsed)
    if not rows:
        raise TableError(f"{path.name} is empty")
    return rows


class Tables:
    def __init__(self, folder=FOLDER):
        folder = Path(folder)
        self.mos = {d: read(folder / f"{d}.csv", COLUMNS["mos"]) for d in MOS_DEVICES}
        self.switch = read(folder / "switch.csv", COLUMNS["switch"])
        self.inverter = read(folder / "inverter.csv", COLUMNS["inverter"])
        self.rhigh = read(folder / "rhigh.csv", COLUMNS["rhigh"])
        self.cmim = read(folder / "cmim.csv", COLUMNS["cmim"])

    def lengths(self, device):
        return sorted({row["l_um"] for row in self._device(device)})

    def _device(self, device):
        if device not in self.mos:
            raise KeyError(f"no table for {device}")
        return self.mos[device]

    def _branch(self, device, l_um):
        rows = sorted((r for r in self._device(device) if math.isclose(r["l_um"], l_um)), key=lambda r: r["vgs"])
        if not rows:
            raise KeyError(f"{device} was not swept at l = {l_um} um, only at {self.lengths(device)}")
        # gm/id falls monotonically above its weak-inversion peak, which is the side a design uses
        peak = max(range(len(rows)), key=lambda i: rows[i]["gm_id"])
        branch = rows[peak:][::-1]
        return {name: np.array([r[name] for r in branch]) for name in COLUMNS["mos"]}

    def _at(self, device, l_um, gm_id, name):
        branch = self._branch(device, l_um)
        low, high = branch["gm_id"][0], branch["gm_id"][-1]
        if not low <= gm_id <= high:
            raise ValueError(f"{device} at l = {l_um} um spans gm/id {low:.1f} to {high:.1f}, not {gm_id}")
        if name == "id_per_w":
            return float(np.exp(np.interp(gm_id, branch["gm_id"], np.log(branch[name]))))
        return float(np.interp(gm_id, branch["gm_id"], branch[name]))

    def current_density(self, device, l_um, gm_id):
        return self._at(device, l_um, gm_id, "id_per_w")

    def width_for(self, device, l_um, gm_id, current):
        return current / self.current_density(device, l_um, gm_id)

    def vgs_at(self, device, l_um, gm_id):
        return self._at(device, l_um, gm_id, "vgs")

    def gain_at(self, device, l_um, gm_id):
        return self._at(device, l_um, gm_id, "gm_gds")

    def cgg_per_width(self, device, l_um, gm_id):
        return self._at(device, l_um, gm_id, "cgg_per_w")

    def switch_resistance(self, device, l_um, w_um, low, high):
        rows = [r for r in self.switch
                if r["device"] == device and math.isclose(r["l_um"], l_um) and low <= r["vin"] <= high]
        if not rows:
            raise KeyError(f"no {device} switch at l = {l_um} um between {low} and {high} V")
        return max(r["r_ohm"] * r["w_um"] for r in rows) / w_um

    def inverter_delay(self, device, load):
        rows = [r for r in self.inverter if r["device"] == device]
        if len(rows) < 2:
            raise KeyError(f"no {device} inverter in the delay table")
        slope, intrinsic = np.polyfit([r["load_f"] for r in rows], [max(r["fall_s"], r["rise_s"]) for r in rows], 1)
        return float(intrinsic + slope * load)

    def minimal_inverter(self, device):
        row = next((r for r in self.inverter if r["device"] == device), None)
        if row is None:
            raise KeyError(f"no {device} inverter in the delay table")
        return {"wn": row["wn_um"], "wp": row["wp_um"], "l": row["l_um"]}

    def _rhigh_fit(self, w_um):
        rows = [r for r in self.rhigh if math.isclose(r["w_um"], w_um)]
        if len(rows) < 2:
            raise KeyError(f"rhigh was not swept at w = {w_um} um")
        slope, ends = np.polyfit([r["l_um"] for r in rows], [r["r_ohm"] for r in rows], 1)
        return slope, ends

    def rhigh_length(self, w_um, resistance):
        slope, ends = self._rhigh_fit(w_um)
        if resistance <= ends:
            raise ValueError(f"{resistance} ohm is below the contact resistance of a {w_um} um rhigh")
        return (resistance - ends) / slope

    def rhigh_sheet(self, w_um):
        slope, _ = self._rhigh_fit(w_um)
        return slope * w_um

    def cmim_side(self, capacitance):
        area = np.array([r["w_um"] * r["l_um"] for r in self.cmim])
        edge = np.array([2 * (r["w_um"] + r["l_um"]) for r in self.cmim])
        value = np.array([r["c_f"] for r in self.cmim])
        (per_area, per_edge), *_ = np.linalg.lstsq(np.column_stack([area, edge]), value, rcond=None)
        # square plate: per_area * s^2 + 4 * per_edge * s = c
        return (-4 * per_edge + math.sqrt(16 * per_edge**2 + 4 * per_area * capacitance)) / (2 * per_area)
