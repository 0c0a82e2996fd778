import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import MeasureError  # noqa: E402
from model_records import curve_currents, curve_figures, load_parameters, trim_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PARAMETERS = {"vdd": 1.2, "cpd": 35e-15, "trip_at_code0": 0.45, "trip_per_code": 0.01}


def folder(tmp_path, case):
    with open(os.path.join(CASES, case)) as source:
        (tmp_path / "model_parameters.txt").write_text(source.read())
    return str(tmp_path)


def test_parameters_are_read(tmp_path):
    parameters = load_parameters(folder(tmp_path, "model_parameters_good.txt"))
    assert parameters["cpd"] == pytest.approx(3.52918e-14)
    assert parameters["vdd"] == pytest.approx(1.2)


def test_garbled_parameters_fail(tmp_path):
    with pytest.raises(MeasureError):
        load_parameters(folder(tmp_path, "model_parameters_garbled.txt"))


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(MeasureError):
        load_parameters(str(tmp_path))
    (tmp_path / "model_parameters.txt").write_text("+cpd=3.5e-14\n")
    with pytest.raises(MeasureError):
        load_parameters(str(tmp_path))


def test_curve_spans_its_range():
    imax, currents = curve_currents(PARAMETERS, count=64, span=256.0, top=2.0)
    assert imax == pytest.approx(0.9 * 1.2 * 35e-15 / (33e-3 / 8))
    assert currents[0] == pytest.approx(2 * imax)
    assert currents[-1] == pytest.approx(2 * imax / 256)
    assert len(currents) == 64


def curve(currents, bend=0.0):
    currents = np.asarray(currents)
    return 1e9 * currents * (1 + bend * currents / currents.max())


def test_straight_curve_has_no_deviation():
    currents = [8, 4, 2, 1, 0.5, 0.25, 0.125]
    figures = curve_figures(currents, [3] * 7, curve(currents), [0.3] * 7, imax=4.0, span=16.0)
    assert figures["worst_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["saturated_inside"] == 0


def test_bent_curve_is_seen():
    currents = [4, 2, 1, 0.5, 0.25]
    figures = curve_figures(currents, [3] * 5, curve(currents, bend=0.1), [0.3] * 5, imax=4.0, span=16.0)
    assert figures["worst_pct"] > 1.0


def test_saturation_is_counted_inside_the_range_only():
    currents = [8, 4, 2, 1, 0.5, 0.25]
    lows = [-0.3, -0.2, 0.1, 0.2, 0.3, 0.4]
    figures = curve_figures(currents, [3] * 6, curve(currents), lows, imax=4.0, span=16.0)
    assert figures["saturated_inside"] == 1
    assert figures["first_saturated"] == 4
    lows = [-0.3, 0.1, 0.1, 0.2, 0.3, 0.4]
    assert curve_figures(currents, [3] * 6, curve(currents), lows, imax=4.0, span=16.0)["saturated_inside"] == 0


def test_curve_needs_currents_in_range():
    with pytest.raises(MeasureError):
        curve_figures([8, 7], [3, 3], [1.0, 0.9], [0.1, 0.1], imax=4.0, span=16.0)


def test_trim_figures():
    # code 15 puts the trip at 0.6, the target
    samples = [([0.002, -0.004], 0.003, 15), ([0.0, 0.01], -0.008, 16)]
    residual, pixel_error, ends = trim_figures(PARAMETERS, samples)
    assert residual == pytest.approx([0.003, 0.002])
    assert pixel_error == pytest.approx([0.002, -0.004, 0.010, 0.020])
    assert ends == 0


def test_trim_figures_count_codes_at_the_ends():
    _, _, ends = trim_figures(PARAMETERS, [([0.0], 0.0, 0), ([0.0], 0.0, 31), ([0.0], 0.0, 12)])
    assert ends == 2
    with pytest.raises(MeasureError):
        trim_figures(PARAMETERS, [([0.0], 0.0, 32)])
