import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing"
BUILT = ROOT / "build" / "sizing"
sys.path.insert(0, str(SIZING))

import tables  # noqa: E402

TABLE_FILES = [f"{d}.csv" for d in tables.MOS_DEVICES] + ["switch.csv", "inverter.csv", "rhigh.csv", "cmim.csv"]
PRINTED = re.compile(r"(\w+) (\w+) w=(\d+\.\d\d) l=(\d+\.\d\d)(?: m=(\d+))?")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def microns(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?\d+)?)([unmp]?)", text.lower())
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if not match.group(2) and value < 1e-3:
        return value * 1e6
    return value * SCALE[match.group(2)]


def netlist(block):
    path = ROOT / "spice" / f"{block}.spice"
    assert path.is_file(), f"sizing/{block}.py has no spice/{block}.spice"
    joined = []
    for raw in path.read_text().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    devices, inside = {}, False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == block
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside or not key.startswith("x"):
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if "w" not in params and "l" not in params:
            continue
        try:
            devices[key] = {
                "w": microns(params["w"]),
                "l": microns(params["l"]),
                "m": int(params.get("m", "1")),
            }
        except (KeyError, ValueError):
            pytest.fail(f"spice/{block}.spice: cannot read the size of {line.strip()!r}")
    return devices


@pytest.fixture(scope="module")
def printed():
    if any(not (BUILT / name).is_file() for name in TABLE_FILES):
        subprocess.run([sys.executable, str(SIZING / "sweep.py")], cwd=ROOT, check=True, timeout=300)
    result = subprocess.run([sys.executable, str(SIZING / "size.py")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_every_printed_size_is_in_the_netlist(printed):
    assert printed, "size.py printed nothing"
    netlists = {}
    for line in printed:
        match = PRINTED.fullmatch(line)
        assert match, f"unparsable line from size.py: {line!r}"
        block, instance, w, l, m = match.groups()
        devices = netlists.setdefault(block, netlist(block))
        assert instance in devices, f"spice/{block}.spice has no {instance}"
        device = devices[instance]
        assert math.isclose(device["w"], float(w), abs_tol=1e-9), f"{block} {instance} w"
        assert math.isclose(device["l"], float(l), abs_tol=1e-9), f"{block} {instance} l"
        assert device["m"] == int(m or 1), f"{block} {instance} m"


def test_every_block_module_prints(printed):
    modules = {p.stem for p in SIZING.glob("*.py")} - {"sweep", "tables", "size"}
    blocks = {line.split()[0] for line in printed}
    assert modules <= blocks


def test_trim_dac_netlist_is_fully_sized(printed):
    listed = {line.split()[1] for line in printed if line.startswith("trim_dac ")}
    assert set(netlist("trim_dac")) == listed


# synthetic tables

def write(folder, name, header, rows):
    with open(folder / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


@pytest.fixture
def synthetic(tmp_path):
    # gm/id falls from 30 to 10 as vgs rises, and id/w = 0.1 uA/um * (1 + vgs)^2
    rows = []
    for i in range(21):
        vgs = i / 10
        rows.append([1.0, vgs, 1e-7 * (1 + vgs) ** 2, 30 - 10 * vgs, 100 - 10 * vgs, 1e-15 * (1 + vgs)])
    for device in tables.MOS_DEVICES:
        write(tmp_path, f"{device}.csv", tables.COLUMNS["mos"], rows)
    write(tmp_path, "switch.csv", tables.COLUMNS["switch"],
          [["lv_tg", 0.13, 1.0, v / 10, 1000 + 6000 * (1 - abs(v - 6) / 6)] for v in range(13)])
    write(tmp_path, "inverter.csv", tables.COLUMNS["inverter"],
          [["lv", 0.15, 0.3, 0.13, c * 1e-15, 1e-11 * c, 2e-11 * c + 1e-10] for c in (10, 20, 40)])
    write(tmp_path, "rhigh.csv", tables.COLUMNS["rhigh"], [[1.0, l, 1000 * l + 100] for l in (2, 5, 10, 20)])
    write(tmp_path, "cmim.csv", tables.COLUMNS["cmim"],
          [[s, s, 1.5e-15 * s * s + 4e-17 * 4 * s] for s in (5, 10, 20, 40)])
    return tmp_path


def test_width_for_known_answer(synthetic):
    loaded = tables.Tables(synthetic)
    assert loaded.width_for("lv_nmos", 1.0, 20, 1e-6) == pytest.approx(2.5, rel=0.01)
    assert loaded.current_density("hv_pmos", 1.0, 20) == pytest.approx(4e-7, rel=0.01)
    assert loaded.vgs_at("lv_pmos", 1.0, 20) == pytest.approx(1.0, abs=1e-6)
    assert loaded.gain_at("hv_nmos", 1.0, 20) == pytest.approx(90, rel=1e-6)


def test_width_for_between_rows(synthetic):
    loaded = tables.Tables(synthetic)
    # gm/id 24.5 falls at vgs 0.55, where id/w is 0.24 uA/um
    assert loaded.width_for("lv_nmos", 1.0, 24.5, 0.24e-6) == pytest.approx(1.0, rel=0.01)


def test_out_of_range_lookups_raise(synthetic):
    loaded = tables.Tables(synthetic)
    with pytest.raises(ValueError):
        loaded.width_for("lv_nmos", 1.0, 35, 1e-6)
    with pytest.raises(KeyError):
        loaded.width_for("lv_nmos", 0.5, 20, 1e-6)
    with pytest.raises(KeyError):
        loaded.vgs_at("lv_diode", 1.0, 20)


def test_passive_and_switch_helpers(synthetic):
    loaded = tables.Tables(synthetic)
    assert loaded.rhigh_length(1.0, 10100) == pytest.approx(10.0, rel=1e-6)
    assert loaded.rhigh_sheet(1.0) == pytest.approx(1000, rel=1e-6)
    assert loaded.cmim_side(1.5e-15 * 400 + 4e-17 * 80) == pytest.approx(20.0, rel=1e-6)
    assert loaded.switch_resistance("lv_tg", 0.13, 0.5, 0.0, 1.2) == pytest.approx(14000, rel=1e-6)
    assert loaded.inverter_delay("lv", 30e-15) == pytest.approx(7e-10, rel=1e-6)


def test_missing_table_raises(synthetic):
    (synthetic / "rhigh.csv").unlink()
    with pytest.raises(tables.TableError):
        tables.Tables(synthetic)


def test_garbled_table_raises(synthetic):
    path = synthetic / "lv_nmos.csv"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError):
        tables.Tables(synthetic)


def test_wrong_header_raises(synthetic):
    path = synthetic / "hv_pmos.csv"
    path.write_text(path.read_text().replace("gm_id", "gmid", 1))
    with pytest.raises(tables.TableError):
        tables.Tables(synthetic)


def test_empty_table_raises(synthetic):
    write(synthetic, "cmim.csv", tables.COLUMNS["cmim"], [])
    with pytest.raises(tables.TableError):
        tables.Tables(synthetic)
