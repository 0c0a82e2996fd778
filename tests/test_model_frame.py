import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from model_post import DISCHARGE, parse_model, values  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IMAGE = os.path.join(ROOT, "build", "rtl", "column_model_frame")
TINT = 184e-6
VDD = 1.2
CPD = 36e-15
GAIN = 0.27
READOUT_GAIN = 0.8
PARAMETERS = {
    "cpd": CPD, "cs": CPD * (1 - GAIN) / GAIN, "gain_transfer": GAIN, "readout_gain": READOUT_GAIN,
    "readout_offset": -0.6, "trip_at_code0": 0.4, "trip_per_code": 0.012, "release_kick": 0.005,
}


def run_frame(currents, **changes):
    if not os.path.exists(IMAGE):
        pytest.fail(f"{IMAGE} is missing, run make rtl")
    arguments = [f"+{name}={value:.9g}" for name, value in {**PARAMETERS, **changes}.items()]
    arguments += [f"+ipd{row}={current:.9g}" for row, current in enumerate(currents)]
    arguments += [f"+reads={len(currents) + 1}", f"+vdd={VDD}", "+vddh=1.8"]
    result = subprocess.run(["vvp", "-n", IMAGE] + arguments, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return parse_model(result.stdout)


def currents():
    return [share * CPD * VDD / TINT for share in DISCHARGE]


def test_exponents_and_values_follow_the_equations():
    code, reads = run_frame(currents())
    result = values(reads, lit=range(4), dark=4)
    for row, current in enumerate(currents()):
        exponent, value = result[row]
        assert exponent == row
        window = TINT / 2 ** exponent
        expected = READOUT_GAIN * GAIN * current * window / CPD * 2 ** exponent
        assert value == pytest.approx(expected, rel=1e-6)


def test_search_lands_below_the_forced_level():
    # the highest code whose trip lies under vref plus the release kick
    code, _ = run_frame(currents())
    assert code == math.floor((VDD / 2 + 0.005 - 0.4) / 0.012)
    code, _ = run_frame(currents(), trip_at_code0=0.5, trip_per_code=0.004)
    assert code == math.floor((VDD / 2 + 0.005 - 0.5) / 0.004)


def test_a_pixel_offset_moves_its_decision():
    # an EXP 0 pixel whose own trip sits above vdd is reset at every check, so it ends with EXP 3
    _, reads = run_frame(currents(), trip_offset0=1.0)
    assert values(reads, lit=range(4), dark=4)[0][0] == 3


def test_doubled_light_doubles_the_value():
    _, single = run_frame([0.2 * CPD * VDD / TINT])
    _, double = run_frame([0.4 * CPD * VDD / TINT])
    assert values(double, [0], 1)[0][1] == pytest.approx(2 * values(single, [0], 1)[0][1], rel=1e-9)


def leakage_errors(**changes):
    _, reads = run_frame(currents())
    reference = values(reads, lit=range(4), dark=4)
    _, reads = run_frame(currents(), **changes)
    leaky = values(reads, lit=range(4), dark=4)
    assert [leaky[row][0] for row in range(4)] == [0, 1, 2, 3]
    return [leaky[row][1] - reference[row][1] for row in range(4)]


def test_pd_leakage_is_removed_by_the_dark_row_at_exp_0_only():
    # the dark row collects the leak over TINT and a pixel of EXP k over TINT / 2^k
    leak = 2e-12
    errors = leakage_errors(i_leak_pd=leak)
    for exponent, error in enumerate(errors):
        expected = READOUT_GAIN * GAIN * leak * TINT / CPD * (2 ** exponent - 1)
        assert error == pytest.approx(expected, rel=1e-4, abs=2e-6 * 2 ** exponent)


def test_cs_leakage_follows_the_read_order():
    # row r is read (4 - r) rows of 5 us before the dark row 4, and vout is printed to 1 uV
    leak = 20e-12
    errors = leakage_errors(i_leak_cs=leak)
    for row, error in enumerate(errors):
        expected = -READOUT_GAIN * leak * (4 - row) * 5e-6 / PARAMETERS["cs"] * 2 ** row
        assert error == pytest.approx(expected, rel=1e-3, abs=2e-6 * 2 ** row)
