import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from frame_post import PIXELS, STORAGE, frame_figures, lv_excess, photocurrents  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
VDDH = 1.8
US = 1e-6
STEP = 0.01 * US
TINT = 256
CPD = 30e-15
GAIN = 0.25
TRANSFER = 0.26
RELEASE = 40 * US
NEXT_RELEASE = RELEASE + (TINT + 3) * US
LV = ["v(xdut.xpix0.q)", "v(xdut.xtrim.select)"]


def level(time, start, end):
    return ((time >= start) & (time < end)).astype(float)


def frame_run(lit, recorded=None, imax=1e-9, window_error=0.0, half_cycle_shutter=False, exp3_gain=1.0):
    """Waveforms of a trim and one frame made from an ideal pixel model, dark or lit.

    The shutter is one whole cycle that closes TINT after the frame's release, or with
    half_cycle_shutter the earlier form that opened there and closed half a cycle later.
    """
    time = np.arange(0, 400 * US, STEP)
    waves = {"time": time}

    grst = np.ones_like(time)
    grst[time < RELEASE] = 0
    grst -= level(time, NEXT_RELEASE - 2 * US, NEXT_RELEASE)
    waves["v(grst_n)"] = VDDH * grst

    checks = [RELEASE + (TINT - TINT / 2 ** k) * US for k in (1, 2, 3)]
    crst = np.ones_like(time)
    for release in checks:
        crst -= level(time, release - 1 * US, release)
    waves["v(crst_n)"] = VDDH * crst
    if half_cycle_shutter:
        opening = RELEASE + (TINT + window_error) * US
        shutter = opening + 0.5 * US
    else:
        shutter = RELEASE + (TINT + window_error) * US
        opening = shutter - 1 * US
    waves["v(sh_n)"] = VDDH * (1 - level(time, opening, shutter))

    current = photocurrents() * imax / 1e-9 * (1.0 if lit else 0.0)
    exponents = []
    for pixel in range(PIXELS):
        pd = np.full_like(time, VDD)
        start, exponent = RELEASE, 0
        for k, release in enumerate(checks + [shutter], start=1):
            span = (time >= start) & (time < release - (1 * US if k <= 3 else 0))
            pd[span] = np.maximum(VDD - current[pixel] * (time[span] - start) / CPD, -0.5)
            if k <= 3 and pd[span][-1] < VDD / 2:
                start, exponent = release, k
            elif k <= 3:
                hold = (time >= release - 1 * US) & (time < release)
                pd[hold] = pd[span][-1]
        integrating = (time >= start) & (time < shutter)
        pd[integrating] = np.maximum(VDD - current[pixel] * (time[integrating] - start) / CPD, -0.5)
        waves[f"v(pd{pixel})"] = pd
        exponents.append(exponent)
    if recorded is None:
        recorded = exponents

    for name in ["v(mvalid)", "v(row3)", "v(row2)", "v(row1)", "v(row0)", "v(exp1)", "v(exp0)"]:
        waves[name] = np.zeros_like(time)
    waves["v(vout)"] = np.full_like(time, 0.8)
    for row in range(PIXELS):
        signal = current[row] * TINT * US / 2 ** exponents[row] / CPD
        stored = TRANSFER * signal * (exp3_gain if exponents[row] == 3 else 1.0)
        waves[STORAGE[row]] = np.full_like(time, 1.5 - stored)
        start = NEXT_RELEASE + (1 + 5 * row + 4) * US
        on = level(time, start, start + 1 * US) > 0
        waves["v(mvalid)"][on] = VDD
        for bit in range(4):
            waves[f"v(row{bit})"][on] = VDD * (row >> bit & 1)
        exponent = recorded[row] if lit else 0
        waves["v(exp1)"][on] = VDD * (exponent >> 1 & 1)
        waves["v(exp0)"][on] = VDD * (exponent & 1)
        waves["v(vout)"][on] = 0.8 - GAIN * signal
    waves[LV[0]] = VDD * level(time, 10 * US, 20 * US)
    waves[LV[1]] = np.full_like(time, 0.6)
    return waves


def figures(dark=None, lit=None, names=LV):
    return frame_figures(frame_run(False) if dark is None else dark, frame_run(True) if lit is None else lit,
                         VDD, VDDH, names)


def test_ideal_frame_is_all_correct():
    result = figures()
    assert sum(result["correct"]) == PIXELS
    assert max(result["deviation"]) < 0.1
    assert result["windows"] == pytest.approx([256 * US, 128 * US, 64 * US, 32 * US], abs=0.02 * US)
    assert list(result["recorded"][:2]) == [3, 3] and result["recorded"][-1] == 0


def test_mantissa_sign_matters():
    lit = frame_run(True)
    reads = lit["v(mvalid)"] > VDD / 2
    lit["v(vout)"][reads] = 1.6 - lit["v(vout)"][reads]
    result = figures(lit=lit)
    assert sum(result["correct"]) == 0


def test_wrong_exponent_is_caught():
    result = figures()
    moved = next(p for p in range(PIXELS) if result["observed"][p] == 1)
    recorded = list(result["observed"])
    recorded[moved] = 2
    result = figures(lit=frame_run(True, recorded=recorded))
    assert not result["correct"][moved]
    assert result["recorded"][moved] == 2 and result["observed"][moved] == 1


def test_read_point_late_in_the_pulse():
    lit = frame_run(True)
    time = lit["time"]
    for row in range(PIXELS):
        start = NEXT_RELEASE + (1 + 5 * row + 4) * US
        early = (time >= start) & (time < start + 0.5 * US)
        lit["v(vout)"][early] = 0.8
    assert sum(figures(lit=lit)["correct"]) == PIXELS


def test_saturation_only_in_the_final_interval():
    lit = frame_run(True)
    time = lit["time"]
    bright = lit["v(pd0)"]
    before_last = (time > RELEASE) & (time < RELEASE + 200 * US)
    bright[before_last] = np.minimum(bright[before_last], -0.3)
    assert figures(lit=lit)["saturated"][0] is False
    dim = lit[f"v(pd{PIXELS - 1})"]
    dim[(time > RELEASE + 200 * US) & (time < RELEASE + 220 * US)] = -0.2
    assert figures(lit=lit)["saturated"][PIXELS - 1] is True


def test_window_error_shows():
    result = figures(lit=frame_run(True, window_error=1.0))
    assert result["windows"][0] == pytest.approx(257 * US, abs=0.02 * US)


def test_windows_end_at_the_shutter_close():
    lit = frame_run(True)
    opening = lit["time"][np.argmax(lit["v(sh_n)"] < VDDH / 2)]
    result = figures(lit=lit)
    assert opening == pytest.approx(RELEASE + 255 * US, abs=0.02 * US)
    assert result["windows"][0] == pytest.approx(256 * US, abs=0.02 * US)
    assert result["windows"][3] == pytest.approx(32 * US, abs=0.02 * US)


def test_half_cycle_shutter_reads_long():
    result = figures(lit=frame_run(True, half_cycle_shutter=True))
    assert result["windows"] == pytest.approx([256.5 * US, 128.5 * US, 64.5 * US, 32.5 * US], abs=0.02 * US)


def test_exp3_excess_known_answer():
    assert figures()["exp3_excess"] == pytest.approx(0.0, abs=0.01)
    assert figures(lit=frame_run(True, exp3_gain=1.02))["exp3_excess"] == pytest.approx(2.0, abs=0.01)
    assert figures(lit=frame_run(True, exp3_gain=0.97))["exp3_excess"] == pytest.approx(-3.0, abs=0.01)


def test_lv_excess_picks_the_worst_node_either_way():
    time = np.arange(0, 10) * US
    high = {"time": time, "v(a)": np.full(10, VDD + 0.15), "v(b)": np.full(10, -0.05)}
    low = {"time": time, "v(a)": np.full(10, 0.5), "v(b)": np.full(10, -0.2)}
    assert lv_excess([high], ["v(a)", "v(b)"], VDD) == (pytest.approx(0.15), "v(a)")
    assert lv_excess([high], ["v(b)", "v(a)"], VDD) == (pytest.approx(0.15), "v(a)")
    assert lv_excess([high, low], ["v(a)", "v(b)"], VDD) == (pytest.approx(0.2), "v(b)")
    assert lv_excess([low, high], ["v(a)", "v(b)"], VDD) == (pytest.approx(0.2), "v(b)")
    inside = {"time": time, "v(a)": np.full(10, 0.6)}
    assert lv_excess([inside], ["v(a)"], VDD)[0] == 0.0


def test_lv_excess_in_a_frame():
    lit = frame_run(True)
    lit[LV[1]][100] = VDD + 0.13
    result = figures(lit=lit)
    assert result["lv_excess"] == pytest.approx(0.13)
    assert result["lv_node"] == LV[1]


def test_missing_lv_node_fails():
    with pytest.raises(KeyError):
        figures(names=LV + ["v(xdut.xpix3.out1)"])
    with pytest.raises(MeasureError):
        figures(names=[])


def test_missing_read_fails():
    lit = frame_run(True)
    lit["v(mvalid)"][lit["time"] > NEXT_RELEASE + 60 * US] = 0
    with pytest.raises(MeasureError):
        figures(lit=lit)
    dark = frame_run(False)
    dark["v(mvalid)"][:] = 0
    with pytest.raises(MeasureError):
        figures(dark=dark)
