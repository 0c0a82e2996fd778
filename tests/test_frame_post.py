import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from frame_post import LV_GATES, PIXELS, frame_figures, photocurrents  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
VDDH = 1.8
US = 1e-6
STEP = 0.01 * US
TINT = 256
CPD = 30e-15
GAIN = 0.25


def lit_frame(recorded=None, imax=1e-9, window_error=0.0):
    """Waveforms of a trim, a dark and a lit frame made from an ideal pixel model."""
    time = np.arange(0, 700 * US, STEP)
    level = lambda start, end: ((time >= start) & (time < end)).astype(float)
    waves = {"time": time}

    releases = [40 * US, 300 * US, 560 * US]
    grst = np.ones_like(time)
    grst[time < releases[0]] = 0
    for release in releases[1:]:
        grst -= level(release - 2 * US, release)
    waves["v(grst_n)"] = VDDH * grst

    lit = releases[1]
    checks = [lit + (TINT - TINT / 2 ** k) * US for k in (1, 2, 3)]
    crst = np.ones_like(time)
    for release in checks:
        crst -= level(release - 1 * US, release)
    waves["v(crst_n)"] = VDDH * crst
    shutter = lit + (TINT + window_error) * US
    waves["v(sh_n)"] = VDDH * (1 - level(shutter, shutter + 0.5 * US))

    current = photocurrents() * imax / 1e-9
    exponents = []
    for pixel in range(PIXELS):
        pd = np.full_like(time, VDD)
        start, exponent = lit, 0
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

    names = ["v(mvalid)", "v(row3)", "v(row2)", "v(row1)", "v(row0)", "v(exp1)", "v(exp0)", "v(vout)"]
    for name in names:
        waves[name] = np.zeros_like(time)
    waves["v(vout)"] += 0.8
    for frame, base in enumerate((releases[1], releases[2])):
        for row in range(PIXELS):
            start = base + (1 + 5 * row + 4) * US
            on = level(start, start + 1 * US) > 0
            waves["v(mvalid)"][on] = VDD
            for bit in range(4):
                waves[f"v(row{bit})"][on] = VDD * (row >> bit & 1)
            if frame == 1:
                exponent = recorded[row]
                waves["v(exp1)"][on] = VDD * (exponent >> 1 & 1)
                waves["v(exp0)"][on] = VDD * (exponent & 1)
                signal = current[row] * TINT * US / 2 ** exponents[row] / CPD
                waves["v(vout)"][on] = 0.8 - GAIN * signal
    for name in LV_GATES:
        waves[name] = np.full_like(time, 1.1)
    return waves


def test_ideal_frame_is_all_correct():
    result = frame_figures(lit_frame(), VDD, VDDH)
    assert sum(result["correct"]) == PIXELS
    assert max(result["deviation"]) < 0.1
    assert result["windows"] == pytest.approx([256 * US, 128 * US, 64 * US, 32 * US], abs=0.02 * US)


def test_wrong_exponent_is_caught():
    result = frame_figures(lit_frame(), VDD, VDDH)
    moved = next(p for p in range(PIXELS) if result["observed"][p] == 1)
    waves = lit_frame()
    on = waves["v(mvalid)"] > VDD / 2
    rows = sum((waves[f"v(row{bit})"] > VDD / 2).astype(int) << bit for bit in range(4))
    second = waves["time"] > 500 * US
    target = on & second & (rows == moved)
    waves["v(exp1)"][target] = VDD
    waves["v(exp0)"][target] = 0
    result = frame_figures(waves, VDD, VDDH)
    assert not result["correct"][moved]
    assert result["recorded"][moved] == 2 and result["observed"][moved] == 1


def test_saturation_only_in_the_final_interval():
    waves = lit_frame()
    time = waves["time"]
    bright = waves["v(pd0)"]
    before_last = (time > 300 * US) & (time < 300 * US + 200 * US)
    bright[before_last] = np.minimum(bright[before_last], -0.3)
    assert frame_figures(waves, VDD, VDDH)["saturated"][0] is False
    dim = waves[f"v(pd{PIXELS - 1})"]
    dim[(time > 500 * US) & (time < 520 * US)] = -0.2
    assert frame_figures(waves, VDD, VDDH)["saturated"][PIXELS - 1] is True


def test_window_error_shows():
    result = frame_figures(lit_frame(window_error=1.0), VDD, VDDH)
    assert result["windows"][0] == pytest.approx(257 * US, abs=0.02 * US)


def test_missing_read_fails():
    waves = lit_frame()
    waves["v(mvalid)"][waves["time"] > 600 * US] = 0
    with pytest.raises(MeasureError):
        frame_figures(waves, VDD, VDDH)
