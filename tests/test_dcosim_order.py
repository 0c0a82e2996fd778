import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDDH = 1.8
US = 1e-6
NS = 1e-9
ORDER_BITS = 47
NBITS = 48


# a missing tool fails these tests, it never skips them
def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH, and the d_cosim tests need it")
    return path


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
    _run([_tool("ngspice"), "-b", str(deck)], cwd)
    data_file = Path(cwd) / datname
    header = data_file.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(data_file, skiprows=1, ndmin=2)
    columns = {name: data[:, i] for i, name in enumerate(header)}
    return columns["time"], columns


# logic level of a0..a47 (a0..a46 in the order deck), None between the rails
def _sample(t, columns, at, nbits=NBITS):
    i = int(np.searchsorted(t, at, side="right")) - 1
    bits = []
    for k in range(nbits):
        v = columns[f"v(a{k})"][i]
        bits.append(1 if v > 0.9 * VDDH else 0 if v < 0.1 * VDDH else None)
    return bits


def _word(bits):
    if any(b is None for b in bits):
        return None
    return sum(b << k for k, b in enumerate(bits))


def _crossings(t, v, rising):
    threshold = VDDH / 2
    above = v > threshold
    changes = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in changes:
        if bool(above[i + 1]) == rising:
            out.append(t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


# port order

# the deck releases rst_n at 0.5 us and clocks at 1, 2, 3 us and on, so the
# walking one sits at bit k from k to k+1 us. The flag inverts the word from
# 20.2 to 22.8 us, and rst_n is low again from 48.3 to 49.3 us.
def _order_expected():
    full = (1 << ORDER_BITS) - 1
    expected = []
    for k in range(0, 51):
        at = (k + 0.5) * US
        if k <= 47:
            count = k
        else:
            count = max(0, k - 49)
        word = (1 << count) if count < ORDER_BITS else 0
        if 20.2 < k + 0.5 < 22.8:
            word ^= full
        expected.append((at, word))
    expected.insert(0, (0.25 * US, 1))
    return expected


def _order_errors(t, columns):
    errors = []
    for at, word in _order_expected():
        bits = _sample(t, columns, at, ORDER_BITS)
        if any(b is None for b in bits):
            errors.append(f"t={at / US:.2f} us: nodes between rails: "
                          f"{[f'a{k}' for k, b in enumerate(bits) if b is None]}")
            continue
        for k in range(ORDER_BITS):
            want = (word >> k) & 1
            if bits[k] != want:
                errors.append(f"t={at / US:.2f} us: node a{k} (o{k}) is {bits[k]}, "
                              f"want out_vec[{k}]={want}")
    return errors


@pytest.fixture(scope="module")
def order_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dcosim_order")
    _run([_tool("iverilog"), "-g2012", "-o", str(folder / "dcosim_order.vvp"),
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
    msb_first = " ".join(f"o{k}" for k in range(ORDER_BITS - 1, -1, -1))
    lsb_first = " ".join(f"o{k}" for k in range(ORDER_BITS))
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

IDLE_WORD = ((1 << 43) | (1 << 42) | (1 << 39) | (1 << 38) | (0b10000 << 8))
# in reset the storage reset is on (srst_n low)
RESET_WORD = IDLE_WORD & ~(1 << 39)
TINT = 256
G0 = 43

# edge n of the bench clock is at (n + 0.5) us plus the clock's 1 ns, and the
# registers add 1 ns and the bridge half of its 3 ns ramp
OFFSET = 3.5 * NS


def _edge(n):
    return (n + 0.5) * US + OFFSET


def _logic_run(folder, max_step):
    deck = (CASES / "column_control_dcosim.cir").read_text().replace("$ROOT", str(ROOT))
    line = "tran 10n 302u 0 50n"
    assert line in deck
    deck = deck.replace(line, f"tran 10n 302u 0 {max_step}")
    return _simulate(deck, folder, "column_control.dat")


@pytest.fixture(scope="module")
def logic_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("column_control")
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    srcs.append(str(ROOT / "rtl" / "cosim" / "column_control_dcosim.sv"))
    _run([_tool("iverilog"), "-g2012", "-o", str(folder / "column_control.vvp"),
          "-s", "column_control_dcosim", *srcs], folder)
    return {step: _logic_run(folder, step) for step in ("10n", "1u")}


def _all_edges(t, columns):
    edges = []
    for k in range(NBITS):
        v = columns[f"v(a{k})"]
        edges += [(x, k, True) for x in _crossings(t, v, rising=True)]
        edges += [(x, k, False) for x in _crossings(t, v, rising=False)]
    return sorted(edges)


def test_edges_sit_on_the_clock_grid(logic_runs):
    lists = {}
    for step, (t, columns) in logic_runs.items():
        edges = _all_edges(t, columns)
        assert len(edges) > 250, f"max step {step}: only {len(edges)} output edges"
        late = [(x / US, k) for x, k, _ in edges
                if abs((x - OFFSET) % US - 0.5 * US) > 0.05 * NS]
        assert not late, f"max step {step}: edges off the grid (us, bit): {late[:20]}"
        lists[step] = {(k, r): [x for x, j, q in edges if (j, q) == (k, r)] for _, k, r in edges}
    first, second = lists.values()
    assert first.keys() == second.keys()
    for key in first:
        assert len(first[key]) == len(second[key]), f"bit {key[0]}: edge count changes with the max step"
        # the crossings are interpolated on a line's RC, which is good to a few tens of picoseconds
        moved = max(abs(a - b) for a, b in zip(first[key], second[key]))
        assert moved < 0.05 * NS, f"bit {key[0]}: an edge moved by {moved / NS:.4f} ns with the max step"


def test_column_control_through_dcosim(logic_runs):
    t, columns = logic_runs["10n"]

    def word(at):
        return _word(_sample(t, columns, at))

    def bit(w, k):
        return (w >> k) & 1

    def field(w, hi, lo):
        return (w >> lo) & ((1 << (hi - lo + 1)) - 1)

    def rises(k):
        return _crossings(t, columns[f"v(a{k})"], rising=True)

    def falls(k):
        return _crossings(t, columns[f"v(a{k})"], rising=False)

    def near(x, y, tol=0.05 * NS):
        return abs(x - y) < tol

    # reset and idle, held by the registers from the operating point on
    for at, want in ((0, RESET_WORD), (0.1 * US, RESET_WORD), (_edge(0) + 0.25 * US, IDLE_WORD | 1 << 47)):
        w = word(at)
        assert w == want, f"word at {at / US} us {w:048b}, want {want:048b}"

    # trim, a force cycle, then seven cycles a bit with frc and arm in the first read cycle
    want_codes = {4: 0b10000, 3: 0b11000, 2: 0b10100, 1: 0b10110, 0: 0b10101}
    for b, code in want_codes.items():
        first = 2 + 7 * (4 - b)
        for c in range(first, first + 7):
            w = word(_edge(c) + 0.25 * US)
            p = c - first
            assert field(w, 12, 8) == code, f"cycle {c}: code {field(w, 12, 8):05b}, want {code:05b}"
            assert bit(w, 47) and bit(w, 46) and bit(w, 44), f"cycle {c}: wake, boost or grst_rep_n low in the search"
            assert not bit(w, 7), f"cycle {c}: trim_done early"
            assert bit(w, 35) == (p == 5 and b != 0), f"cycle {c}: frc {bit(w, 35)} in phase {p}"
            assert bit(w, 43) == (not (p == 5 and b != 0)), f"cycle {c}: arm_n {bit(w, 43)} in phase {p}"
            assert bit(w, 39) == (p != 0), f"cycle {c}: srst_n {bit(w, 39)} in phase {p}"
            assert bit(w, 41) == (1 <= p <= 3), f"cycle {c}: cmp_en {bit(w, 41)} in phase {p}"
            assert bit(w, 40) == (p == 2), f"cycle {c}: eval {bit(w, 40)} in phase {p}"
            assert bit(w, 37) == (p == 4), f"cycle {c}: wr {bit(w, 37)} in phase {p}"
            for k, name in ((34, "rs_rep"), (16, "ld_rep"), (15, "sel"), (14, "smp"), (13, "flag_en")):
                assert bit(w, k) == (p >= 5), f"cycle {c}: {name} {bit(w, k)} in phase {p}"

    # trim end
    assert len(rises(7)) == 1 and near(rises(7)[0], _edge(37)), f"trim_done rose at {rises(7)}"
    assert len(rises(44)) == 1 and near(rises(44)[0], _edge(1)), f"grst_rep_n rose at {rises(44)}"
    assert len(falls(44)) == 1 and near(falls(44)[0], _edge(37)), f"grst_rep_n fell at {falls(44)}"
    firsts = [1] + [2 + 7 * step + 5 for step in range(4)]
    assert [round((x - OFFSET) / US - 0.5) for x in rises(35)] == firsts, f"frc rose at {rises(35)}"
    assert [round((x - OFFSET) / US - 0.5) for x in falls(35)] == [c + 1 for c in firsts], \
        f"frc fell at {falls(35)}"
    w = word(_edge(37) + 0.25 * US)
    assert field(w, 12, 8) == 0b10101 and bit(w, 7) and not bit(w, 44) and not bit(w, 46) and not bit(w, 47)
    assert len(rises(47)) == 4 and near(rises(47)[0], _edge(0)), f"wake rose at {rises(47)}"
    assert len(rises(46)) == 4 and near(rises(46)[0], _edge(1)), f"boost rose at {rises(46)}"
    for wake, boost in zip(rises(47)[1:], rises(46)[1:]):
        assert near(boost - wake, US), f"wake at {wake / US} us is not a cycle ahead of the boost"
    assert [near(a, b) for a, b in zip(falls(47), falls(46))] == [True] * 4, "wake and boost fall apart"

    # first frame
    assert any(near(x, _edge(41)) for x in falls(43)), f"arm_n fell at {falls(43)}"
    grst_rises = rises(45)
    assert len(grst_rises) == 1 and near(grst_rises[0], _edge(G0)), f"grst_n rose at {grst_rises}"

    # checks
    crst_rises = rises(42)
    want = [_edge(G0 + TINT - (TINT >> k)) for k in (1, 2, 3)]
    assert len(crst_rises) == 3 and all(near(a, b) for a, b in zip(crst_rises, want)), \
        f"crst_n releases at {crst_rises}, want {want}"

    # clears, eval only with check 3's
    clears = [G0 + TINT - (TINT >> k) + 16 for k in (1, 2, 3)]
    assert [round((x - OFFSET) / US - 0.5) for x in rises(36)] == clears, f"clr rose at {rises(36)}"
    for k, c in zip((1, 2, 3), clears):
        w = word(_edge(c) + 0.25 * US)
        assert bit(w, 36) and bit(w, 37) and bit(w, 40) == (k == 3), f"check {k} clear: eval {bit(w, 40)}"

    # shutter, one whole cycle closing at G+TINT
    sh_falls, sh_rises = falls(38), rises(38)
    assert len(sh_falls) == 1 and near(sh_falls[0], _edge(G0 + TINT - 1)), f"sh_n fell at {sh_falls}"
    assert len(sh_rises) == 1 and near(sh_rises[0], _edge(G0 + TINT)), f"sh_n rose at {sh_rises}"
    assert abs(sh_rises[0] - grst_rises[0] - TINT * US) < 0.01 * NS
    for k, c in zip((1, 2, 3), crst_rises):
        window = sh_rises[0] - c
        assert abs(window - (TINT >> k) * US) < 0.01 * NS, f"window {k}: {window / US} us"

    # next frame start
    w = word(_edge(G0 + TINT + 1) + 0.25 * US)
    assert w is not None and not bit(w, 45) and not bit(w, 43), "grst_n/arm_n not 0 after the transfer"
