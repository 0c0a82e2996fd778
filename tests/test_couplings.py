import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
from couplings import NetlistError, main, read, summary, value  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_values_take_spice_suffixes():
    assert value("2f") == pytest.approx(2e-15)
    assert value("250a") == pytest.approx(2.5e-16)
    assert value("1.5e-16") == pytest.approx(1.5e-16)
    assert value("3MEG") == pytest.approx(3e6)


def test_pairs_add_up_in_either_order():
    pairs = read(os.path.join(CASES, "couplings_small.spice"))
    assert pairs[("pd", "wr")] == pytest.approx(0.75e-15)
    assert len(pairs) == 6


def test_totals_and_largest_couplings():
    rows = summary(read(os.path.join(CASES, "couplings_small.spice")), ["pd", "qb"])
    total, largest = rows["pd"]
    assert total == pytest.approx(3.9e-15)
    assert [name for name, _ in largest] == ["wr", "qb"]
    assert largest[0][1] == pytest.approx(0.75e-15)
    total, largest = rows["qb"]
    assert total == pytest.approx(4.4e-15)
    assert [name for name, _ in largest] == ["wr", "pd"]


def test_net_with_no_capacitance_reports_nothing():
    total, largest = summary(read(os.path.join(CASES, "couplings_small.spice")), ["cs"])["cs"]
    assert total == 0.0 and largest == []


def test_garbled_line_is_an_error():
    with pytest.raises(NetlistError, match=":4:"):
        read(os.path.join(CASES, "couplings_garbled.spice"))


def test_bad_value_is_an_error(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text("Cw0 pd wr 2fx5\n")
    with pytest.raises(NetlistError):
        read(netlist)


def test_command_line(capsys):
    assert main([os.path.join(CASES, "couplings_small.spice"), "--net", "pd"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[1].split()[:2] == ["pd", "3.90"]
    assert "wr 0.750" in printed[1]
    assert main([os.path.join(CASES, "couplings_garbled.spice")]) == 1
