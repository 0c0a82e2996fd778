import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NGSPICE = shutil.which("ngspice") or "/usr/local/bin/ngspice"
IVERILOG = shutil.which("iverilog") or "/usr/local/bin/iverilog"
VDDH = 1.8
US = 1e-6
NBITS = 47

pytestmark = pytest.mark.skipif(
    not Path(NGSPICE).exists() or not Path(IVERILOG).exists(),
    reason="ngspice or iverilog not installed",
)


def _run(cmd, cwd, timeout=30):
    result = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        raise AssertionError(
            f"{' '.join(map(str, cmd))} failed ({result.returncode}):\n"
            f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
        )
    return result


def _simulate(deck_text, cwd, datname):
    deck = Path(cwd) / "deck.cir"
    deck.write_text(deck_text)
    _run([NGSPICE, "-b", str(deck)], cwd)
    data_file = Path(cwd) / datname
    header = data_file.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(data_file, skiprows=1, ndmin=2)
    columns = {name: data[:, i] for i, name in enumerate(header)}
    return columns["time"], columns


# logic level of a0..a46, None between the rails
def _sample(t, columns, at):
    i = int(np.searchsorted(t, at, side="right")) - 1
    bits = []
    for k in range(NBITS):
        v = columns[f"v(a{k})"][i]
        bits.append(1 if v > 0.9 * VDDH else 0 if v < 0.1 * VDDH else None)
    return bits


def _word(bits):
    if any(b is None for b in bits):
        return None
    return sum(b << k for k, b in enumerate(bits))


# every output sits at 0 V until the first output event a few ns into the
# run, so crossings before `after` are ignored
def _crossings(t, v, rising, after=0.1 * US):
    threshold = VDDH / 2
    above = v > threshold
    changes = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in changes:
        if bool(above[i + 1]) == rising and t[i] > after:
            out.append(t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


# port order

# the deck releases rst_n at 0.5 us and clocks at 1, 2, 3 us and on, so the
# walking one sits at bit k from k to k+1 us. The flag inverts the word from
# 20.2 to 22.8 us, and rst_n is low again from 48.3 to 49.3 us.
def _order_expected():
    full = (1 << NBITS) - 1
    expected = []
    for k in range(0, 51):
        at = (k + 0.5) * US
        if k <= 47:
            count = k
        else:
            count = max(0, k - 49)
        word = (1 << count) if count < NBITS else 0
        if 20.2 < k + 0.5 < 22.8:
            word ^= full
        expected.append((at, word))
    expected.insert(0, (0.25 * US, 1))
    return expected


def _order_errors(t, columns):
    errors = []
    for at, word in _order_expected():
        bits = _sample(t, columns, at)
        if any(b is None for b in bits):
            errors.append(f"t={at / US:.2f} us: nodes between rails: "
                          f"{[f'a{k}' for k, b in enumerate(bits) if b is None]}")
            continue
        for k in range(NBITS):
            want = (word >> k) & 1
            if bits[k] != want:
                errors.append(f"t={at / US:.2f} us: node a{k} (o{k}) is {bits[k]}, "
                              f"want out_vec[{k}]={want}")
    return errors


@pytest.fixture(scope="module")
def order_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dcosim_order")
    _run([IVERILOG, "-g2012", "-o", str(folder / "dcosim_order.vvp"),
          "-s", "dcosim_order", str(CASES / "dcosim_order.sv")], folder)
    return folder


def test_port_order(order_image):
    deck = (CASES / "dcosim_order.cir").read_text()
    t, columns = _simulate(deck, order_image, "dcosim_order.dat")
    errors = _order_errors(t, columns)
    assert not errors, f"{len(errors)} wrong node values:\n" + "\n".join(errors[:40])


def _unwrap(deck):
    return re.sub(r"\n\+\s*", " ", deck)


def test_swapped_order_is_caught(order_image):
    deck = _unwrap((CASES / "dcosim_order.cir").read_text())
    msb_first = " ".join(f"o{k}" for k in range(NBITS - 1, -1, -1))
    lsb_first = " ".join(f"o{k}" for k in range(NBITS))
    assert f"] [{msb_first}] ctl" in deck
    swapped = deck.replace(f"] [{msb_first}] ctl", f"] [{lsb_first}] ctl")
    t, columns = _simulate(swapped, order_image, "dcosim_order.dat")
    assert _order_errors(t, columns), "swapped output order went unnoticed"

    # clk and flag exchanged
    swapped_in = deck.replace("actl [clk_d rstn_d flag_d]", "actl [flag_d rstn_d clk_d]")
    assert swapped_in != deck
    t, columns = _simulate(swapped_in, order_image, "dcosim_order.dat")
    assert _order_errors(t, columns), "swapped input order went unnoticed"


# logic in d_cosim

RESET_WORD = ((1 << 43) | (1 << 42) | (1 << 39) | (1 << 38) | (0b10000 << 8))


def _edge(n):
    return (n + 1) * US


def test_column_control_through_dcosim(tmp_path):
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    srcs.append(str(ROOT / "rtl" / "cosim" / "column_control_dcosim.sv"))
    _run([IVERILOG, "-g2012", "-o", str(tmp_path / "column_control.vvp"),
          "-s", "column_control_dcosim", *srcs], tmp_path)
    deck = (CASES / "column_control_dcosim.cir").read_text()
    t, columns = _simulate(deck, tmp_path, "column_control.dat")

    def word(at):
        return _word(_sample(t, columns, at))

    def field(w, hi, lo):
        return (w >> lo) & ((1 << (hi - lo + 1)) - 1)

    # reset and idle
    w = word(0.3 * US)
    assert w == RESET_WORD, f"reset word {w:047b}, want {RESET_WORD:047b}"
    assert word(_edge(0) + 0.25 * US) == RESET_WORD

    # trim
    want_codes = {4: 0b10000, 3: 0b11000, 2: 0b10100, 1: 0b10110, 0: 0b10101}
    for b, code in want_codes.items():
        first = 1 + 8 * (4 - b)
        for c in (first, first + 7):
            w = word(_edge(c) + 0.25 * US)
            assert field(w, 12, 8) == code, f"cycle {c}: code {field(w, 12, 8):05b}, want {code:05b}"
            assert (w >> 35) & 1 and (w >> 44) & 1 and (w >> 46) & 1, f"cycle {c}: frc/grst_rep_n/boost"
            assert not (w >> 7) & 1, f"cycle {c}: trim_done early"
        w = word(_edge(first) + 0.25 * US)
        assert not (w >> 43) & 1 and not (w >> 39) & 1, f"cycle {first}: arm_n/srst_n not 0"
        for c in (first + 6, first + 7):
            w = word(_edge(c) + 0.25 * US)
            for bit, name in ((34, "rs_rep"), (16, "ld_rep"), (15, "sel"), (14, "smp"), (13, "flag_en")):
                assert (w >> bit) & 1, f"cycle {c}: {name} not 1"

    # trim end
    # the image runs at a 100 ns precision, so an output may follow its clock edge by one tick
    def near(x, y, tol=0.15 * US):
        return abs(x - y) < tol

    rises = _crossings(t, columns["v(a7)"], rising=True)
    assert len(rises) == 1 and near(rises[0], _edge(41)), f"trim_done rose at {rises}"
    falls = _crossings(t, columns["v(a35)"], rising=False)
    assert len(falls) == 1 and near(falls[0], _edge(41)), f"frc fell at {falls}"
    w = word(_edge(41) + 0.25 * US)
    assert field(w, 12, 8) == 0b10101 and (w >> 7) & 1

    # first frame
    arm_falls = _crossings(t, columns["v(a43)"], rising=False)
    assert any(near(x, _edge(41)) for x in arm_falls), f"arm_n fell at {arm_falls}"
    grst_rises = _crossings(t, columns["v(a45)"], rising=True)
    assert len(grst_rises) == 1 and near(grst_rises[0], _edge(43)), f"grst_n rose at {grst_rises}"
    tint = 256

    # checks
    crst_rises = _crossings(t, columns["v(a42)"], rising=True)
    want = [_edge(43 + tint - (tint >> k)) for k in (1, 2, 3)]
    assert len(crst_rises) == 3 and all(near(a, b) for a, b in zip(crst_rises, want)), \
        f"crst_n releases at {crst_rises}, want {want}"

    # shutter
    sh_falls = _crossings(t, columns["v(a38)"], rising=False)
    sh_rises = _crossings(t, columns["v(a38)"], rising=True)
    assert len(sh_falls) == 1 and near(sh_falls[0], _edge(43 + tint)), f"sh_n fell at {sh_falls}"
    assert len(sh_rises) == 1 and near(sh_rises[0] - sh_falls[0], 0.5 * US), \
        f"sh_n low {[(u - d) / US for u, d in zip(sh_rises, sh_falls)]} us, want 0.5"
    for k, c in zip((1, 2, 3), crst_rises):
        assert near(sh_falls[0] - c, (tint >> k) * US), f"window {k}: {(sh_falls[0] - c) / US} us"

    # next frame start
    assert word(_edge(43 + tint + 1) + 0.25 * US) is not None
    w = word(_edge(43 + tint + 1) + 0.25 * US)
    assert not (w >> 45) & 1 and not (w >> 43) & 1, "grst_n/arm_n not 0 after the transfer"
