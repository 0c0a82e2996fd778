import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import (MeasureError, crossings, deviation_pct, fit_line, load_wrdata,  # noqa: E402
                     minimum, pulses, reconstruct, reset_observed, sample)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp():
    time = np.linspace(0, 10e-6, 1001)
    return time, time / 10e-6


def test_crossing_of_a_ramp_is_exact():
    time, value = ramp()
    assert crossings(time, value, 0.25, "rise") == pytest.approx([2.5e-6], rel=1e-9)
    assert len(crossings(time, value, 0.25, "fall")) == 0


def test_crossing_tells_edges_apart():
    time = np.linspace(0, 4e-6, 401)
    value = np.where((time > 1e-6) & (time < 3e-6), 1.0, 0.0)
    rise = crossings(time, value, 0.5, "rise")
    fall = crossings(time, value, 0.5, "fall")
    assert rise[0] < 1.02e-6 and fall[0] > 2.98e-6
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5, "both")


def test_pulses_pair_each_start_with_its_end():
    time = np.linspace(0, 9e-6, 901)
    value = (((time > 1e-6) & (time < 3e-6)) | ((time > 5e-6) & (time < 7e-6))).astype(float)
    found = pulses(time, value, 0.5)
    assert len(found) == 2
    for start, end in found:
        assert end - start == pytest.approx(2e-6, abs=2e-8)


def test_unended_pulse_fails():
    time = np.linspace(0, 10e-6, 101)
    value = (time > 5e-6).astype(float)
    with pytest.raises(MeasureError):
        pulses(time, value, 0.5)


def test_sample_outside_the_run_fails():
    time, value = ramp()
    assert sample(time, value, 5e-6) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        sample(time, value, 11e-6)


def test_line_fit_recovers_slope_and_offset():
    x = np.array([1.0, 2.0, 4.0, 8.0])
    slope, offset = fit_line(x, 3.0 * x + 0.5)
    assert slope == pytest.approx(3.0) and offset == pytest.approx(0.5)


def test_deviation_is_relative_to_the_line_at_each_point():
    x = np.arange(1.0, 9.0)
    y = 2.0 * x
    y[4] *= 1.20
    deviation = deviation_pct(x, y)
    assert np.argmax(deviation) == 4
    assert 12.0 < deviation[4] < 20.0
    assert np.all(np.delete(deviation, 4) < deviation[4] / 2)
    assert np.max(deviation_pct(x, 2.0 * x + 1.0)) == pytest.approx(0.0, abs=1e-9)


def test_deviation_needs_two_points():
    with pytest.raises(MeasureError):
        deviation_pct([1.0], [1.0])


def test_reconstruction_scales_by_two_per_exponent():
    assert reconstruct(np.array([0.3, 0.3]), np.array([0, 3])) == pytest.approx([0.3, 2.4])


def test_reset_seen_only_when_pd_rises_across_the_pulse():
    time = np.linspace(0, 4e-6, 4001)
    falling = 1.0 - 0.1 * time / 1e-6
    reset = np.where(time > 2e-6, 1.2, falling)
    assert reset_observed(time, reset, (2e-6, 3e-6))
    assert not reset_observed(time, falling, (2e-6, 3e-6))


def test_reset_after_the_pulse_does_not_count():
    time = np.linspace(0, 8e-6, 8001)
    falling = 1.0 - 0.1 * time / 1e-6
    later = np.where(time > 3.01e-6, 1.2, falling)
    assert not reset_observed(time, later, (2e-6, 3e-6))
    assert reset_observed(time, np.where(time > 2e-6, 1.2, falling), (2e-6, 3e-6))


def test_reset_seen_late_in_the_pulse_though_pd_falls_after_it():
    time = np.linspace(0, 8e-6, 8001)
    pd = 1.0 - 0.1 * time / 1e-6
    pd[(time > 2.9e-6) & (time <= 3e-6)] = 1.2
    pd[time > 3e-6] = 0.2
    assert reset_observed(time, pd, (2e-6, 3e-6))


def test_reset_threshold_is_the_rise_in_volts():
    time = np.linspace(0, 4e-6, 4001)
    flat = np.full_like(time, 0.5)
    assert reset_observed(time, np.where(time > 2.5e-6, 0.53, flat), (2e-6, 3e-6))
    assert not reset_observed(time, np.where(time > 2.5e-6, 0.51, flat), (2e-6, 3e-6))
    assert not reset_observed(time, np.where(time > 2.5e-6, 0.47, flat), (2e-6, 3e-6))


def test_minimum_picks_the_lowest_point_either_way():
    time = np.linspace(0, 1e-6, 11)
    down = np.linspace(1.0, -0.2, 11)
    assert minimum(time, down, 0, 1e-6) == pytest.approx(-0.2)
    assert minimum(time, down[::-1], 0, 1e-6) == pytest.approx(-0.2)
    with pytest.raises(MeasureError):
        minimum(time, down, 2e-6, 3e-6)


def test_wrdata_reading_and_its_failures(tmp_path):
    data = load_wrdata(os.path.join(CASES, "wrdata_good.txt"), ["v(a)", "v(b)"])
    assert data["v(b)"][-1] == pytest.approx(-0.5)
    for name in ("wrdata_short_row.txt", "wrdata_text.txt"):
        with pytest.raises(MeasureError):
            load_wrdata(os.path.join(CASES, name), ["v(a)", "v(b)"])
    with pytest.raises(MeasureError):
        load_wrdata(os.path.join(CASES, "wrdata_good.txt"), ["v(c)"])
    with pytest.raises(MeasureError):
        load_wrdata(str(tmp_path / "missing.txt"), ["v(a)"])


def write_wrdata(path, rows):
    path.write_text(" time v(a) v(b)\n" + "".join(f" {t} {a} {b}\n" for t, a, b in rows))
    return str(path)


def test_wrdata_time_must_not_run_backwards(tmp_path):
    steady = write_wrdata(tmp_path / "steady.txt", [(0.0, 0.1, 1.0), (1e-6, 0.2, 1.0), (1e-6, 0.3, 1.0)])
    assert list(load_wrdata(steady, ["v(a)"])["v(a)"]) == pytest.approx([0.1, 0.2, 0.3])
    backwards = write_wrdata(tmp_path / "backwards.txt", [(0.0, 0.1, 1.0), (2e-6, 0.2, 1.0), (1e-6, 0.3, 1.0)])
    with pytest.raises(MeasureError):
        load_wrdata(backwards, ["v(a)"])


@pytest.mark.parametrize("garbled", ["nan", "inf", "-inf"])
def test_wrdata_value_must_be_finite(tmp_path, garbled):
    path = write_wrdata(tmp_path / "garbled.txt", [(0.0, 0.1, 1.0), (1e-6, 0.2, garbled), (2e-6, 0.3, 1.0)])
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(a)"])
    path = write_wrdata(tmp_path / "garbled_time.txt", [(0.0, 0.1, 1.0), (garbled, 0.2, 1.0)])
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(a)"])
