"""Parameter fits and the comparison of the model bench."""

import re

import numpy as np

from measure import MeasureError, fit_line, pulses, reconstruct, sample

RATIO = 2
TOP_EXPONENT = 3

# discharge of pd over TINT in units of vdd, one a exponent. An EXP 1 pixel must fall below the
# trip in TINT/2 and stay above it for the 3 TINT/8 up to check 3, so its margin can not pass
# 0.07 vdd at either check; the others keep 0.1 vdd or more
DISCHARGE = (0.4, 1.15, 2.8, 5.6)

READ = re.compile(r"^read row (\d+) exp (\d+) vout (-?[0-9.]+(?:[eE][-+]?\d+)?)$")
CODE = re.compile(r"^code (\d+)$")
LOW = re.compile(r"^low row (\d+) pd (-?[0-9.]+(?:[eE][-+]?\d+)?)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def slope_through_origin(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 1:
        raise MeasureError("a slope needs one or more points of equal count")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("a point of the slope is not finite")
    norm = float(np.sum(x * x))
    if norm == 0:
        raise MeasureError("a slope through the origin needs a point away from it")
    return float(np.sum(x * y)) / norm


def transfer_parameters(charge, pd, before, after, stored, vout):
    """Cpd, transfer gain, Cs and the readout line of a one-column transfer.

    Every argument holds one value a pixel, the dark pixel first: its integrated charge, pd at the
    end of the light, pd just before the shutter, Cs after the shutter, Cs at its read and the held
    vout of that read. Differences against the dark pixel remove the reset and switch kicks that
    every pixel shares. The photodiode's capacitance falls with its reverse bias, but the shared
    charge is conserved, so Cs moves linearly with the charge while pd does not. The gain is
    therefore Cpd times the slope of Cs against charge, which keeps the model's mantissa on the
    transistors' line, and the ratio of the two drops is returned as the share ratio.
    """
    arrays = [np.asarray(a, dtype=float) for a in (charge, pd, before, after, stored, vout)]
    if len({len(a) for a in arrays}) != 1 or len(arrays[0]) < 3:
        raise MeasureError("the transfer needs a dark and two or more lit pixels, one value each")
    charge, pd, before, after, stored, vout = arrays
    if charge[0] != 0 or np.any(charge[1:] <= 0):
        raise MeasureError("the first pixel must be dark and the others lit")
    drop = pd[0] - pd[1:]
    if np.any(drop <= 0):
        raise MeasureError("a lit pixel's pd lies at or above the dark pixel's")
    cpd = 1.0 / slope_through_origin(charge[1:], drop)
    gain = cpd * slope_through_origin(charge[1:], after[0] - after[1:])
    ratio = slope_through_origin(before[0] - before[1:], after[0] - after[1:])
    if not 0 < gain < 1:
        raise MeasureError(f"transfer gain {gain:.4f} outside 0 to 1")
    readout_gain, readout_offset = fit_line(stored, vout)
    return {
        "cpd": cpd, "gain_transfer": gain, "cs": cpd * (1 - gain) / gain,
        "readout_gain": readout_gain, "readout_offset": readout_offset,
    }, ratio


def code_line(codes, levels):
    """Offset at code 0 and step a code of a level measured at two or more codes."""
    if len(set(codes)) < 2 or len(codes) != len(levels):
        raise MeasureError("a line against code needs two or more distinct codes")
    step, offset = fit_line(codes, levels)
    return offset, step


def bisect(decide, low, high, steps):
    """Level between low and high at which decide(level) -> (resets, pd) stops calling for reset.

    The result is the mean of pd at the last level that reset and the last that did not, and the
    second value is the mean of pd minus the level there.
    """
    if not low < high or steps < 1:
        raise MeasureError("bisection needs low < high and a step")
    last_reset = last_kept = None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        resets, pd = decide(middle)
        if resets:
            low, last_reset = middle, (middle, pd)
        else:
            high, last_kept = middle, (middle, pd)
    if last_reset is None or last_kept is None:
        raise MeasureError("bisection never saw both decisions, the trip lies outside its range")
    trip = 0.5 * (last_reset[1] + last_kept[1])
    kick = 0.5 * (last_reset[1] - last_reset[0] + last_kept[1] - last_kept[0])
    return trip, kick


def photocurrents(cpd, vdd, tint):
    return [share * cpd * vdd / tint for share in DISCHARGE]


def full_scale(parameters, vdd):
    """Value of a pixel that discharges pd from vdd to 0 V in its last window of EXP 3."""
    return RATIO ** TOP_EXPONENT * parameters["readout_gain"] * parameters["gain_transfer"] * vdd


def parse_model(text, lows=None, reads_expected=True):
    """Trim code and mantissa reads (row, exponent, vout) printed by the model's frame.

    The lowest pd of each row in its last window goes into lows, a dict, where one is given.
    """
    code, reads = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        match = READ.match(line)
        if match:
            reads.append((int(match.group(1)), int(match.group(2)), float(match.group(3))))
            continue
        match = LOW.match(line)
        if match:
            if lows is not None:
                lows[int(match.group(1))] = float(match.group(2))
            continue
        match = CODE.match(line)
        if match and code is None:
            code = int(match.group(1))
            continue
        raise MeasureError(f"model output line {number} not understood: {line!r}")
    if code is None:
        raise MeasureError("the model printed no trim code")
    if reads_expected and not reads:
        raise MeasureError("the model printed no mantissa read")
    return code, reads


def read_bits(waves, names, at, level):
    value = 0
    for name in names:
        value = 2 * value + (sample(waves["time"], waves[name], at) > level)
    return value


def transistor_reads(waves, vdd, count):
    """The first count mantissa reads (row, exponent, vout) of a transistor frame."""
    found = pulses(waves["time"], waves["v(mvalid)"], vdd / 2)
    if len(found) < count:
        raise MeasureError(f"{len(found)} mantissa reads, {count} expected")
    result = []
    for start, end in found[:count]:
        at = start + 0.8 * (end - start)
        row = read_bits(waves, ["v(row3)", "v(row2)", "v(row1)", "v(row0)"], at, vdd / 2)
        exponent = read_bits(waves, ["v(exp1)", "v(exp0)"], at, vdd / 2)
        result.append((row, exponent, sample(waves["time"], waves["v(vout)"], at)))
    return result


def values(reads, lit, dark):
    """Man * X^EXP of each lit row, the mantissa taken against the dark row's vout."""
    table = {}
    for row, exponent, vout in reads:
        if row in table:
            raise MeasureError(f"row {row} read twice")
        table[row] = (exponent, vout)
    missing = [row for row in list(lit) + [dark] if row not in table]
    if missing:
        raise MeasureError(f"rows {missing} not read")
    result = {}
    for row in lit:
        exponent, vout = table[row]
        result[row] = (exponent, float(reconstruct(table[dark][1] - vout, exponent, RATIO)))
    return result


def agreement(model, transistor, scale):
    """Largest difference of the reconstructed values in percent of full scale, and its row."""
    if set(model) != set(transistor) or not model:
        raise MeasureError("the model and the transistors hold different rows")
    if not scale > 0:
        raise MeasureError("full scale must be positive")
    worst, where = -1.0, None
    for row in sorted(model):
        error = abs(model[row][1] - transistor[row][1]) / scale * 100
        if error > worst:
            worst, where = error, row
    return worst, where
