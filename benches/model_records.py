"""Records too long for CI, made with the model and the parameters of one model bench run."""

import argparse
import os
import random
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, deviation_pct  # noqa: E402
from model_post import parse_model, values  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REAL_IMAGE = os.path.join(ROOT, "build", "rtl", "column_model_frame_real")
SHORT_IMAGE = os.path.join(ROOT, "build", "rtl", "column_model_frame")
REAL_TINT = 33000e-6
PIXELS = 16
SATURATION_V = -0.1
LINEARITY_PCT = 3.0
TRIM_LIMIT = 0.015
SEED = 20261221


def load_parameters(folder):
    """Plusargs and their values from a model bench run's model_parameters.txt."""
    path = os.path.join(folder, "model_parameters.txt")
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    parameters = {}
    for line in lines:
        if not line.startswith("+") or "=" not in line:
            raise MeasureError(f"{path}: line not understood: {line!r}")
        name, value = line[1:].split("=", 1)
        try:
            parameters[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: {name} is not a number") from error
    for name in ("cpd", "vdd", "trip_at_code0", "trip_per_code", "gain_transfer", "readout_gain"):
        if name not in parameters:
            raise MeasureError(f"{path}: no {name}")
    return parameters


def run(image, parameters, extra):
    if not os.path.exists(image):
        raise MeasureError(f"{image} is missing, run make rtl")
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()] + extra
    result = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise MeasureError(f"model run failed: {result.stderr.strip()}")
    return result.stdout


def curve_currents(parameters, count=64, span=256.0, top=2.0):
    """count currents, log-spaced from top * Imax down by span, with Imax bringing pd to 0.1 vdd at
    TINT with EXP 3 as in the frame bench."""
    imax = 0.9 * parameters["vdd"] * parameters["cpd"] / (REAL_TINT / 8)
    return imax, [top * imax * span ** (-k / (count - 1)) for k in range(count)]


def curve_figures(currents, exponents, results, lows, imax, span=64.0):
    """Deviation from the line over Imax / span to Imax, and the currents that saturate."""
    currents = np.asarray(currents, dtype=float)
    results = np.asarray(results, dtype=float)
    inside = (currents <= imax * (1 + 1e-9)) & (currents >= imax / span * (1 - 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two currents inside the range of the line")
    saturated = np.asarray(lows, dtype=float) < SATURATION_V
    good = inside & ~saturated
    deviation = np.full(len(currents), np.nan)
    deviation[good] = deviation_pct(currents[good], results[good])
    return {
        "deviation": deviation, "saturated": saturated, "inside": inside,
        "worst_pct": float(np.nanmax(deviation)), "saturated_inside": int(np.count_nonzero(inside & saturated)),
        "first_saturated": float(currents[saturated].min()) if np.any(saturated) else None,
        "exponents": list(exponents),
    }


def transfer_curve(parameters):
    imax, currents = curve_currents(parameters)
    exponents, results, lows = [], [], []
    for start in range(0, len(currents), PIXELS - 1):
        # fifteen lit rows and a dark row 15 a frame
        group = currents[start:start + PIXELS - 1]
        extra = [f"+ipd{row}={current:.9g}" for row, current in enumerate(group)] + [f"+reads={PIXELS}"]
        found = {}
        _, reads = parse_model(run(REAL_IMAGE, parameters, extra), lows=found)
        table = values(reads, range(len(group)), PIXELS - 1)
        for row in range(len(group)):
            exponents.append(table[row][0])
            results.append(table[row][1])
            lows.append(found[row])
    figures = curve_figures(currents, exponents, results, lows, imax)
    print(f"Imax {imax * 1e12:.4f} pA, TINT {REAL_TINT * 1e3:g} ms")
    print("current_pa exp value_v lowest_pd_v deviation_pct")
    for current, exponent, value, low, deviation in zip(currents, exponents, results, lows, figures["deviation"]):
        print(f"{current * 1e12:.5f} {exponent} {value:.6f} {low:.4f} {deviation:.4f}")
    print(f"largest deviation over Imax/64 to Imax = {figures['worst_pct']:.4f} % (limit {LINEARITY_PCT} %)")
    print(f"saturated inside Imax/64 to Imax = {figures['saturated_inside']}")
    first = figures["first_saturated"]
    print(f"lowest saturating current = {first * 1e12:.4f} pA ({first / imax:.3f} Imax)" if first else
          "no current saturates")
    return figures["worst_pct"] <= LINEARITY_PCT and figures["saturated_inside"] == 0


def trim_figures(parameters, samples):
    """Replica residual, signed trip error of the array pixels and the count of codes at an end, from
    samples of (pixel offsets, replica offset, trimmed code)."""
    target = parameters.get("vref", parameters["vdd"] / 2)
    residual, pixel_error, ends = [], [], 0
    for offsets, replica, code in samples:
        if not 0 <= code <= 31:
            raise MeasureError(f"code {code} outside 0 to 31")
        trip = parameters["trip_at_code0"] + parameters["trip_per_code"] * code
        residual.append(abs(trip + replica - target))
        pixel_error += [trip + offset - target for offset in offsets]
        ends += code in (0, 31)
    return np.array(residual), np.array(pixel_error), ends


def trim_record(parameters, count, sigma):
    # sigma is the pixel-to-replica mismatch, so each trip draws its own offset at sigma / sqrt(2)
    draw = random.Random(SEED)
    own = sigma / np.sqrt(2)
    samples = []
    for _ in range(count):
        offsets = [draw.gauss(0.0, own) for _ in range(PIXELS)]
        replica = draw.gauss(0.0, own)
        extra = [f"+trip_offset{k}={offset:.6f}" for k, offset in enumerate(offsets)]
        extra += [f"+trip_offset_rep={replica:.6f}", "+reads=0"]
        code, _ = parse_model(run(SHORT_IMAGE, parameters, extra), reads_expected=False)
        samples.append((offsets, replica, code))
    residual, pixel_error, ends = trim_figures(parameters, samples)
    worst = np.abs(pixel_error)
    print(f"{count} samples, pixel-to-replica trip mismatch {sigma * 1e3:g} mV sigma, seed {SEED}")
    print(f"replica residual: largest {residual.max() * 1e3:.3f} mV, mean {residual.mean() * 1e3:.3f} mV, "
          f"over 15 mV in {np.count_nonzero(residual > TRIM_LIMIT)} samples")
    print(f"array trip error: mean {pixel_error.mean() * 1e3:.3f} mV, sigma {np.std(pixel_error) * 1e3:.3f} mV, "
          f"largest {worst.max() * 1e3:.3f} mV, lowest {pixel_error.min() * 1e3:.3f} mV, over 15 mV in "
          f"{np.count_nonzero(worst > TRIM_LIMIT)} of {len(pixel_error)} pixels")
    print(f"codes at 0 or 31: {ends}")
    return np.count_nonzero(residual > TRIM_LIMIT) == 0 and ends == 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["transfer", "trim"])
    parser.add_argument("run", help="folder of a model bench run, holding model_parameters.txt")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--sigma", type=float, default=0.012, help="pixel-to-replica trip mismatch sigma in V")
    options = parser.parse_args()
    parameters = load_parameters(options.run)
    print(f"parameters from {os.path.join(options.run, 'model_parameters.txt')}")
    met = transfer_curve(parameters) if options.record == "transfer" else \
        trim_record(parameters, options.samples, options.sigma)
    return 0 if met else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model record failed: {error}", file=sys.stderr)
        sys.exit(2)
