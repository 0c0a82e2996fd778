"""Figures of the frame bench, read from the waveforms that benches/frame.sp writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, crossings, deviation_pct, load_wrdata, minimum,  # noqa: E402
                     pulses, reconstruct, reset_observed, sample)

IMAX = 1e-9
PIXELS = 16
SATURATION_V = -0.1
LINEARITY_PCT = 3.0
LV_GATES = ["v(xdut.xpix0.pdx)", "v(xdut.xpix15.pdx)", "v(xdut.xreplica.xpixel.pdx)",
            "v(xdut.xpix0.cmp_rail)"]


def photocurrents():
    return np.array([IMAX * 64.0 ** (-k / 15) for k in range(PIXELS)])


def read_bits(waves, names, at, level):
    value = 0
    for name in names:
        value = 2 * value + (sample(waves["time"], waves[name], at) > level)
    return value


def frame_figures(waves, vdd, vddh):
    time = waves["time"]
    grst = crossings(time, waves["v(grst_n)"], vddh / 2, "rise")
    if len(grst) < 3:
        raise MeasureError(f"{len(grst)} global reset releases, three expected")
    lit_start = grst[1]
    shutter = pulses(time, vddh - waves["v(sh_n)"], vddh / 2)
    shutter = [pulse for pulse in shutter if pulse[0] > lit_start]
    if not shutter:
        raise MeasureError("no transfer after the lit frame's release")
    transfer_open, transfer_end = shutter[0]
    checks = pulses(time, vddh - waves["v(crst_n)"], vddh / 2)
    checks = [pulse for pulse in checks if lit_start < pulse[1] < transfer_open]
    if len(checks) != 3:
        raise MeasureError(f"{len(checks)} conditional resets in the lit frame, three expected")

    windows = [transfer_open - lit_start] + [transfer_open - end for _, end in checks]

    reads = pulses(time, waves["v(mvalid)"], vdd / 2)
    if len(reads) != 2 * PIXELS:
        raise MeasureError(f"{len(reads)} mantissa reads, {2 * PIXELS} expected")
    rows, exponents, levels = [], [], []
    for start, end in reads:
        at = start + 0.8 * (end - start)
        rows.append(read_bits(waves, ["v(row3)", "v(row2)", "v(row1)", "v(row0)"], at, vdd / 2))
        exponents.append(read_bits(waves, ["v(exp1)", "v(exp0)"], at, vdd / 2))
        levels.append(sample(time, waves["v(vout)"], at))
    expected_rows = list(range(PIXELS)) * 2
    if rows != expected_rows:
        raise MeasureError(f"rows read in the order {rows}")
    dark = np.array(levels[:PIXELS])
    lit = np.array(levels[PIXELS:])
    recorded = np.array(exponents[PIXELS:])

    observed, saturated_flags = [], []
    for pixel in range(PIXELS):
        pd = waves[f"v(pd{pixel})"]
        last = 0
        for index, pulse in enumerate(checks, start=1):
            if reset_observed(time, pd, pulse):
                last = index
        observed.append(last)
        start = lit_start if last == 0 else checks[last - 1][1]
        saturated_flags.append(minimum(time, pd, start, transfer_end) < SATURATION_V)

    mantissa = dark - lit
    values = reconstruct(mantissa, recorded)
    deviation = deviation_pct(photocurrents(), values)
    correct = [not saturated_flags[p] and recorded[p] == observed[p] and deviation[p] <= LINEARITY_PCT
               for p in range(PIXELS)]

    lv_gate = max(float(np.max(waves[name])) for name in LV_GATES)
    storage = None
    if all(f"v(xdut.xpix{p}.cs)" in waves for p in range(PIXELS)):
        storage = []
        for pixel in range(PIXELS):
            start, end = reads[pixel], reads[PIXELS + pixel]
            cs = waves[f"v(xdut.xpix{pixel}.cs)"]
            storage.append(sample(time, cs, start[0]) - sample(time, cs, end[0]))
        storage = reconstruct(np.array(storage), recorded)
    return {
        "storage": storage,
        "windows": windows,
        "dark": dark, "lit": lit, "recorded": recorded, "observed": observed,
        "saturated": saturated_flags, "deviation": deviation, "correct": correct,
        "lv_gate": lv_gate,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddh = float(os.environ["SIGNOFF_VDDH"])
    names = ["v(vout)", "v(mvalid)", "v(row3)", "v(row2)", "v(row1)", "v(row0)", "v(exp1)", "v(exp0)",
             "v(grst_n)", "v(crst_n)", "v(sh_n)"] + [f"v(pd{p})" for p in range(PIXELS)] + LV_GATES
    path = os.path.join(folder, "frame.txt")
    with open(path) as handle:
        header = handle.readline().lower().split()
    storage_names = [f"v(xdut.xpix{p}.cs)" for p in range(PIXELS)]
    if all(name in header for name in storage_names):
        names += storage_names
    waves = load_wrdata(path, names)
    result = frame_figures(waves, vdd, vddh)

    for pixel in range(PIXELS):
        print(f"pixel {pixel}: dark {result['dark'][pixel]:.4f} V, lit {result['lit'][pixel]:.4f} V, "
              f"exp {result['recorded'][pixel]} recorded, {result['observed'][pixel]} observed, "
              f"deviation {result['deviation'][pixel]:.2f} %, saturated {result['saturated'][pixel]}")
    if result["storage"] is not None:
        gains = result["storage"] / photocurrents() * 1e-9
        print("storage-node value per nA, pixels 0 to 15: " + " ".join(f"{gain:.4f}" for gain in gains))
    for index, window in enumerate(result["windows"]):
        print(f"window_{index}_us = {window * 1e6:.4f}")
    print(f"pixels_ok = {sum(result['correct'])}")
    print(f"saturated = {sum(result['saturated'])}")
    print(f"linearity_pct = {float(np.max(result['deviation'])):.4f}")
    print(f"lv_gate_max_v = {result['lv_gate']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"frame measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
