"""Records too long for CI, made with the model and the parameters of one model bench run."""

import argparse
import math
import os
import random
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, deviation_pct  # noqa: E402
from model_post import full_scale, parse_model, photocurrents, values  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REAL_IMAGE = os.path.join(ROOT, "build", "rtl", "column_model_frame_real")
SHORT_IMAGE = os.path.join(ROOT, "build", "rtl", "column_model_frame")
REAL_TINT = 33000e-6
PIXELS = 16
SATURATION_V = -0.1
LINEARITY_PCT = 3.0
TRIM_LIMIT = 0.015
SEED = 20261221

# leakage bench figures, and the deck's measure points that bound each of them
LEAKAGE_TEMP = 70.0
LEAKAGE_FIGURES = ("pd_gain_fc", "cs_loss_fc", "pd_total_error_mv_cleared", "cpd_ff")
LEAKAGE_WINDOWS = {
    "pd": ("release_pd", "next_pd"),
    "cs": ("cleared_cs", "next_cs"),
    "frame_start": ("start_cleared", "check_cleared"),
}
LEAKAGE_LIT_ROWS = (0, 1, 2, 3)
LEAKAGE_DARK_ROW = 4
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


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


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def leakage_figures(log):
    """The leakage bench's figures from its run log, each printed exactly once as a finite number."""
    found = {name: [] for name in LEAKAGE_FIGURES}
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in found:
            try:
                number = float(value.strip())
            except ValueError as error:
                raise MeasureError(f"{name.strip()} is not a number: {value.strip()!r}") from error
            if not math.isfinite(number):
                raise MeasureError(f"{name.strip()} is not finite")
            found[name.strip()].append(number)
    for name, numbers in found.items():
        if len(numbers) != 1:
            raise MeasureError(f"{name} printed {len(numbers)} times in the run log, once expected")
    return {name: numbers[0] for name, numbers in found.items()}


def leakage_deck(deck):
    """Temperature, vdd and the measure times of the leakage deck as run."""
    times, temperature, vdd = {}, None, None
    for line in deck.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".temp":
            temperature = spice_number(words[1])
        elif len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("vdd="):
            given = spice_number(words[1].split("=", 1)[1])
            if vdd is not None and given != vdd:
                raise MeasureError("the deck sets vdd twice to different values")
            vdd = given
        elif len(words) == 6 and words[:2] == ["meas", "tran"] and words[3] == "find" and words[5].startswith("at="):
            if words[2] in times:
                raise MeasureError(f"measure {words[2]} is taken twice in the deck")
            times[words[2]] = spice_number(words[5][3:])
    if temperature is None or vdd is None:
        raise MeasureError("the deck gives no .temp or no .param vdd")
    return temperature, vdd, times


def leakage_currents(figures, times):
    """Currents in A from the bench's charges over the intervals between their measure points.

    pd gains pd_gain_fc between check 1's release and check 2, Cs loses cs_loss_fc between the clear
    after check 1's flag readout and check 2, and pd gains the charge of pd_total_error_mv_cleared
    from frame start to check 1 at the frame's capacitance.
    """
    intervals = {}
    for key, (start, end) in LEAKAGE_WINDOWS.items():
        if start not in times or end not in times:
            raise MeasureError(f"the deck measures no {start} or no {end}")
        intervals[key] = times[end] - times[start]
        if not intervals[key] > 0:
            raise MeasureError(f"{end} is not later than {start}")
    charges = {
        "pd": figures["pd_gain_fc"] * 1e-15,
        "cs": figures["cs_loss_fc"] * 1e-15,
        "frame_start": figures["pd_total_error_mv_cleared"] * 1e-3 * figures["cpd_ff"] * 1e-15,
    }
    return {key: charges[key] / intervals[key] for key in charges}, intervals


def read_leakage_run(folder):
    texts = {}
    for name in ("run.log", "run.sp"):
        path = os.path.join(folder, name)
        try:
            with open(path) as handle:
                texts[name] = handle.read()
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
    temperature, vdd, times = leakage_deck(texts["run.sp"])
    if abs(temperature - LEAKAGE_TEMP) > 1e-9:
        raise MeasureError(f"the leakage run is at {temperature:g} C, {LEAKAGE_TEMP:g} C expected")
    currents, intervals = leakage_currents(leakage_figures(texts["run.log"]), times)
    return vdd, currents, intervals


def leakage_errors(reference, leaky, scale):
    """Error that leakage adds to each value, in V and in percent of full scale, with both exponents."""
    if set(reference) != set(leaky) or not reference:
        raise MeasureError("the frames with and without leakage hold different rows")
    if not scale > 0:
        raise MeasureError("full scale must be positive")
    result = {}
    for row in sorted(reference):
        (exponent, value), (leaky_exponent, leaky_value) = reference[row], leaky[row]
        error = leaky_value - value
        result[row] = (exponent, leaky_exponent, error, 100.0 * error / scale)
    return result


def leakage_frame(parameters, currents, pd_leak, cs_leak):
    extra = [f"+ipd{row}={current:.9g}" for row, current in zip(LEAKAGE_LIT_ROWS, currents)]
    extra += [f"+i_leak_pd={pd_leak:.9g}", f"+i_leak_cs={cs_leak:.9g}", f"+reads={LEAKAGE_DARK_ROW + 1}"]
    _, reads = parse_model(run(REAL_IMAGE, parameters, extra))
    dark = [vout for row, _, vout in reads if row == LEAKAGE_DARK_ROW]
    return values(reads, LEAKAGE_LIT_ROWS, LEAKAGE_DARK_ROW), dark[0]


def leakage_record(parameters, folder):
    vdd, leak, intervals = read_leakage_run(folder)
    if abs(vdd - parameters["vdd"]) > 1e-6:
        raise MeasureError(f"the leakage run is at vdd {vdd:g} V and the model's parameters at {parameters['vdd']:g} V")
    print(f"leakage run {folder}, {LEAKAGE_TEMP:g} C, vdd {vdd:g} V")
    print(f"pd gains {leak['pd'] * 1e15:.3f} fA over {intervals['pd'] * 1e3:.4f} ms (check 1 to check 2)")
    print(f"Cs loses {leak['cs'] * 1e12:.4f} pA over {intervals['cs'] * 1e3:.4f} ms (check 1 to check 2)")
    print(f"pd gains {leak['frame_start'] * 1e15:.3f} fA over {intervals['frame_start'] * 1e3:.4f} ms "
          "(frame start to check 1)")

    # the model bench's photocurrents, one a exponent, at real timing
    currents = photocurrents(parameters["cpd"], parameters["vdd"], REAL_TINT)
    scale = full_scale(parameters, parameters["vdd"])
    reference, dark = leakage_frame(parameters, currents, 0.0, 0.0)
    exponents = [reference[row][0] for row in LEAKAGE_LIT_ROWS]
    if exponents != [0, 1, 2, 3]:
        raise MeasureError(f"the frame without leakage gives exponents {exponents}, 0 to 3 expected")
    print(f"TINT {REAL_TINT * 1e3:g} ms, full scale {scale:.4f} V, dark row {LEAKAGE_DARK_ROW} vout {dark:.6f} V")
    print("row current_pa exp value_v")
    for row, current in zip(LEAKAGE_LIT_ROWS, currents):
        print(f"{row} {current * 1e12:.4f} {reference[row][0]} {reference[row][1]:.6f}")

    cases = [
        ("pd", leak["pd"], 0.0),
        ("cs", 0.0, leak["cs"]),
        ("pd+cs", leak["pd"], leak["cs"]),
        ("frame_start_pd+cs", leak["frame_start"], leak["cs"]),
    ]
    met = True
    print("case i_leak_pd_fa i_leak_cs_pa dark_shift_mv row exp error_mv error_pct_fs")
    for name, pd_leak, cs_leak in cases:
        leaky, leaky_dark = leakage_frame(parameters, currents, pd_leak, cs_leak)
        for row, (exponent, leaky_exponent, error, percent) in leakage_errors(reference, leaky, scale).items():
            shown = str(exponent) if leaky_exponent == exponent else f"{exponent}->{leaky_exponent}"
            met &= leaky_exponent == exponent
            print(f"{name} {pd_leak * 1e15:.3f} {cs_leak * 1e12:.4f} {(leaky_dark - dark) * 1e3:.4f} "
                  f"{row} {shown} {error * 1e3:.4f} {percent:.4f}")
    if not met:
        print("leakage moved a pixel to another exponent")
    return met


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["transfer", "trim", "leakage"])
    parser.add_argument("run", help="folder of a model bench run, holding model_parameters.txt")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--sigma", type=float, default=0.012, help="pixel-to-replica trip mismatch sigma in V")
    parser.add_argument("--leakage", help="folder of a leakage bench run at fast, holding run.log and run.sp")
    options = parser.parse_args()
    parameters = load_parameters(options.run)
    print(f"parameters from {os.path.join(options.run, 'model_parameters.txt')}")
    if options.record == "transfer":
        met = transfer_curve(parameters)
    elif options.record == "trim":
        met = trim_record(parameters, options.samples, options.sigma)
    else:
        if not options.leakage:
            raise MeasureError("the leakage record needs --leakage")
        met = leakage_record(parameters, options.leakage)
    return 0 if met else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model record failed: {error}", file=sys.stderr)
        sys.exit(2)
