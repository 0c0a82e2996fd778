"""Figures of the frame bench, read from the waveforms of its dark and lit runs."""

import numpy as np

from measure import (MeasureError, crossings, deviation_pct, fit_line, minimum,
                     pulses, reconstruct, reset_observed, sample)

IMAX = 1e-9
PIXELS = 16
SATURATION_V = -0.1
LINEARITY_PCT = 3.0
LV_MARGIN_V = 0.1

CONTROLS = ["v(vout)", "v(mvalid)", "v(row3)", "v(row2)", "v(row1)", "v(row0)", "v(exp1)", "v(exp0)",
            "v(grst_n)", "v(crst_n)", "v(sh_n)", "v(vrail)", "v(flag)", "v(pd_rep)",
            "v(xdut.xpix0.pdx)", "v(xdut.xpix7.pdx)", "v(xdut.xreplica.xpixel.pdx)", "v(xdut.xpix0.cmp_rail)"]
PDS = [f"v(pd{p})" for p in range(PIXELS)]
STORAGE = [f"v(xdut.xpix{p}.cs)" for p in range(PIXELS)]


def saved_names():
    return CONTROLS + PDS + STORAGE


def photocurrents():
    return np.array([IMAX * 64.0 ** (-k / 15) for k in range(PIXELS)])


def read_bits(waves, names, at, level):
    value = 0
    for name in names:
        value = 2 * value + (sample(waves["time"], waves[name], at) > level)
    return value


def mantissa_reads(waves, vdd):
    """Start, end, exponent and vout of the sixteen mantissa reads, in row order."""
    reads = pulses(waves["time"], waves["v(mvalid)"], vdd / 2)
    if len(reads) != PIXELS:
        raise MeasureError(f"{len(reads)} mantissa reads, {PIXELS} expected")
    result = []
    for start, end in reads:
        at = start + 0.8 * (end - start)
        row = read_bits(waves, ["v(row3)", "v(row2)", "v(row1)", "v(row0)"], at, vdd / 2)
        exponent = read_bits(waves, ["v(exp1)", "v(exp0)"], at, vdd / 2)
        result.append((row, start, exponent, sample(waves["time"], waves["v(vout)"], at)))
    rows = [read[0] for read in result]
    if rows != list(range(PIXELS)):
        raise MeasureError(f"rows read in the order {rows}")
    return result


def exposure(waves, vddh):
    """Release of the frame's global reset, its three conditional resets and its shutter."""
    time = waves["time"]
    grst = crossings(time, waves["v(grst_n)"], vddh / 2, "rise")
    if len(grst) < 1:
        raise MeasureError("no global reset release")
    release = grst[0]
    shutter = [pulse for pulse in pulses(time, vddh - waves["v(sh_n)"], vddh / 2) if pulse[0] > release]
    if not shutter:
        raise MeasureError("no transfer after the frame's release")
    transfer = shutter[0]
    checks = [pulse for pulse in pulses(time, vddh - waves["v(crst_n)"], vddh / 2)
              if release < pulse[1] < transfer[0]]
    if len(checks) != 3:
        raise MeasureError(f"{len(checks)} conditional resets in the frame, three expected")
    return release, checks, transfer


def lv_excess(runs, names, vdd):
    """Largest distance by which a thin-oxide node leaves vss to vdd (0 if none does), and that node."""
    if not names:
        raise MeasureError("no thin-oxide node to watch")
    worst, where = -np.inf, None
    for waves in runs:
        for name in names:
            over = max(float(np.max(waves[name])) - vdd, -float(np.min(waves[name])))
            if over > worst:
                worst, where = over, name
    return max(worst, 0.0), where


def frame_figures(dark, lit, vdd, vddh, lv_names):
    time = lit["time"]
    release, checks, transfer = exposure(lit, vddh)

    # each window runs from a reset's release to the shutter's close
    windows = [transfer[1] - release] + [transfer[1] - end for _, end in checks]

    dark_reads = mantissa_reads(dark, vdd)
    lit_reads = mantissa_reads(lit, vdd)
    dark_levels = np.array([read[3] for read in dark_reads])
    lit_levels = np.array([read[3] for read in lit_reads])
    recorded = np.array([read[2] for read in lit_reads])

    observed, saturated = [], []
    for pixel in range(PIXELS):
        pd = lit[f"v(pd{pixel})"]
        last = 0
        for index, pulse in enumerate(checks, start=1):
            if reset_observed(time, pd, pulse):
                last = index
        observed.append(last)
        start = release if last == 0 else checks[last - 1][1]
        saturated.append(minimum(time, pd, start, transfer[1]) < SATURATION_V)

    # a brighter pixel reads a lower vout, so a mantissa and the line through the values are positive
    mantissa = dark_levels - lit_levels
    values = reconstruct(mantissa, recorded)
    deviation = deviation_pct(photocurrents(), values)
    rising = fit_line(photocurrents(), values)[0] > 0
    correct = [rising and values[p] > 0 and not saturated[p] and recorded[p] == observed[p]
               and deviation[p] <= LINEARITY_PCT for p in range(PIXELS)]

    # storage nodes, sampled as each row's read begins
    stored = np.array([sample(dark["time"], dark[STORAGE[p]], dark_reads[p][1])
                       - sample(time, lit[STORAGE[p]], lit_reads[p][1]) for p in range(PIXELS)])
    gains = reconstruct(stored, recorded) / photocurrents()
    if not np.any(recorded == 3) or not np.any(recorded == 0):
        raise MeasureError("the frame holds no pixel with EXP 3 or none with EXP 0")
    exp3_excess = 100.0 * (np.mean(gains[recorded == 3]) / np.mean(gains[recorded == 0]) - 1.0)

    excess, worst_node = lv_excess((dark, lit), lv_names, vdd)
    return {
        "windows": windows, "dark": dark_levels, "lit": lit_levels, "recorded": recorded,
        "observed": observed, "saturated": saturated, "deviation": deviation, "correct": correct,
        "storage_gain": gains, "exp3_excess": exp3_excess, "lv_excess": excess, "lv_node": worst_node,
    }


def report(result):
    for pixel in range(PIXELS):
        print(f"pixel {pixel}: dark {result['dark'][pixel]:.4f} V, lit {result['lit'][pixel]:.4f} V, "
              f"exp {result['recorded'][pixel]} recorded, {result['observed'][pixel]} observed, "
              f"deviation {result['deviation'][pixel]:.2f} %, saturated {result['saturated'][pixel]}")
    print("storage-node value per nA, pixels 0 to 15: "
          + " ".join(f"{gain * 1e-9:.4f}" for gain in result["storage_gain"]))
    print(f"worst thin-oxide node: {result['lv_node']}")
    for index, window in enumerate(result["windows"]):
        print(f"window_{index}_us = {window * 1e6:.4f}")
    print(f"pixels_ok = {sum(result['correct'])}")
    print(f"saturated = {sum(result['saturated'])}")
    print(f"linearity_pct = {float(np.max(result['deviation'])):.4f}")
    print(f"exp3_excess_pct = {abs(result['exp3_excess']):.4f}")
    print(f"lv_excess_mv = {result['lv_excess'] * 1e3:.2f}")
