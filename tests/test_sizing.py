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


# trim dac

def trim_dac_netlist():
    ports, devices = None, {}
    for raw in (ROOT / "spice" / "trim_dac.spice").read_text().splitlines():
        words = raw.split("$", 1)[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = set(words[2:])
        elif words[0].lower().startswith("x"):
            devices[words[0].lower()] = words[1:]
    assert ports, "spice/trim_dac.spice has no .subckt line"
    return ports, devices


def thin_oxide_nodes():
    ports, devices = trim_dac_netlist()
    nodes = set()
    for words in devices.values():
        if len(words) > 4 and words[4].startswith("sg13_lv_"):
            nodes.update(n if n in ports else f"xdut.{n}" for n in words[:4] if n not in ("vdd", "vss"))
    return nodes


def test_trim_dac_keeps_thin_oxide_off_the_rail():
    ports, devices = trim_dac_netlist()
    for name, words in devices.items():
        if words[4].startswith("sg13_lv_"):
            assert not {"vrail", "cmp_en_n", "vddh", "mirror", "reference"} & set(words[:4]), name
    # the well at vddh is what the string's placement relies on
    assert devices["xfollow"][:5] == ["vss", "select", "vrail", "vddh", "sg13_hv_pmos"]


def test_trim_dac_bench_watches_every_thin_oxide_node():
    watched = set()
    for line in (ROOT / "benches" / "dac.sp").read_text().splitlines():
        match = re.fullmatch(r"set lv_nodes = \((.*)\)", line.strip())
        if match:
            watched.update(n for n in match.group(1).split() if n != "$lv_nodes")
    nodes = thin_oxide_nodes()
    assert len(nodes) == 73
    assert watched == nodes


def rhigh_ohms(length):
    import numpy as np
    with open(BUILT / "rhigh.csv", newline="") as handle:
        rows = [r for r in csv.DictReader(handle) if float(r["w_um"]) == 1.0]
    slope, ends = np.polyfit([float(r["l_um"]) for r in rows], [float(r["r_ohm"]) for r in rows], 1)
    return slope * length + ends


def test_trim_dac_string_places_the_taps(printed):
    import trim_dac
    size = trim_dac.string(tables.Tables())
    segment = rhigh_ohms(size["xseg0"]["l"])
    rppd = 258.0 * size["xbottom_rppd"]["l"] + 60.0
    bottom = rhigh_ohms(size["xbottom"]["l"]) + rppd
    total = bottom + 32 * segment + rhigh_ohms(size["xtop"]["l"])
    assert all(size[f"xseg{k}"] == size["xseg0"] for k in range(32))
    assert total == pytest.approx(0.3e6, rel=0.01)
    # tap 16 at 0.484 V and 13.9 mV a tap, the 10.1 mV rail step over the follower's gain of 0.724
    assert 1.2 * (bottom + 16 * segment) / total == pytest.approx(0.484, abs=1e-3)
    assert 1.2 * segment / total == pytest.approx(13.95e-3, rel=0.01)
    assert rppd / bottom == pytest.approx(0.507, abs=0.005)


def test_trim_dac_rppd_below_its_contacts_raises():
    import trim_dac
    assert trim_dac.rppd_length(60.0 + 258.0 * 100) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        trim_dac.rppd_length(50.0)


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


def unequal_edges(folder, slow_fall):
    # one edge takes 3e-11 s/fF + 50 ps, the other 1e-11 s/fF
    rows = []
    for c in (10, 20, 40):
        slow, fast = 3e-11 * c + 5e-11, 1e-11 * c
        rows.append(["lv", 0.15, 0.3, 0.13, c * 1e-15] + ([slow, fast] if slow_fall else [fast, slow]))
    write(folder, "inverter.csv", tables.COLUMNS["inverter"], rows)
    return tables.Tables(folder)


@pytest.mark.parametrize("slow_fall", [True, False])
def test_inverter_delay_takes_the_slower_edge(synthetic, slow_fall):
    loaded = unequal_edges(synthetic, slow_fall)
    assert loaded.inverter_delay("lv", 30e-15) == pytest.approx(9.5e-10, rel=1e-6)
    assert loaded.inverter_delay("lv", 0.0) == pytest.approx(5e-11, rel=1e-6)


@pytest.mark.parametrize("slow_fall", [True, False])
def test_inverter_scale_follows_the_slower_edge(synthetic, slow_fall):
    import sample_hold
    # 2.75 ns at 90 fF against a 1 ns edge, where the faster edge alone would keep the minimal stage
    stage = sample_hold.inverter(unequal_edges(synthetic, slow_fall), 90e-15)
    assert stage == {"wn": pytest.approx(0.45), "wp": pytest.approx(0.9), "l": pytest.approx(0.13)}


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


# column load

def column_load_devices():
    devices = {}
    for raw in (ROOT / "spice" / "column_load.spice").read_text().splitlines():
        words = raw.split("$", 1)[0].split()
        if words and words[0].lower().startswith("x"):
            devices[words[0].lower()] = words[1:5]
    return devices


def test_column_load_netlist_is_fully_sized(printed):
    listed = {line.split()[1] for line in printed if line.startswith("column_load ")}
    assert set(netlist("column_load")) == listed


def test_column_load_legs_are_stacked_units():
    import column_load
    devices = column_load_devices()
    for line, pin, enable in (("col", "col", "ld"), ("rep", "col_rep", "ld_rep")):
        node = pin
        for place in range(1, column_load.STACK + 1):
            drain, gate, source, bulk = devices[f"xleg_{line}{place}"]
            assert (drain, gate, bulk) == (node, "nbias", "vss"), f"xleg_{line}{place}"
            node = source
        assert devices[f"xswitch_{line}"][:3] == [node, enable, "vss"], f"xswitch_{line}"


class LoadTables:
    def __init__(self, scale):
        self.scale = scale

    def current_density(self, device, l_um, gm_id):
        # the unit's 62.5 nA/um falls at gm/id 5 ln(scale)
        return self.scale * 6.25e-8 * math.exp(-gm_id / 5)

    def switch_resistance(self, device, l_um, w_um, low, high):
        return 500.0 / w_um


def test_column_load_sizes_known_answer():
    import column_load
    sized = column_load.sizes(LoadTables(scale=1000))
    legs = {name: size for name, size in sized.items() if name.startswith("xleg_")}
    assert sorted(legs) == ["xleg_col1", "xleg_col2", "xleg_rep1", "xleg_rep2"]
    for size in legs.values():
        assert size == {"w": 4.0, "l": 2.0, "m": 12}
    # 500 ohm um at 1.9 uA for 1 mV
    assert sized["xswitch_col"]["w"] == pytest.approx(0.95, rel=1e-6)
    assert sized["xswitch_rep"] == sized["xswitch_col"]


def test_column_load_refuses_strong_inversion():
    import column_load
    with pytest.raises(ValueError):
        column_load.sizes(LoadTables(scale=10))
