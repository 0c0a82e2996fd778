"""Logic bench: column_control around the column model, and the reset test, in Icarus."""

import glob
import os
import random
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
MODEL = "rtl/model/column_model.sv"
FRAMES = 4
VDD = 1.2
OFFSET_SIGMA = 0.007

# name, intended code, trip_at_code0, trip_per_code, trip_offset_rep, cpd, seed
# The replica is forced to vdd/2 = 0.6 V, and its release may lift it by a few mV. Each middle case
# puts the replica's trip at its code 1.5 mV below 0.6 V, and a step of 8 mV or more puts the next
# code's trip above 0.605 V.
CASES = [
    ("code_0", 0, 0.45, 0.0101, 0.2, 30e-15, 1),
    ("code_1", 1, 0.55, 0.0101, 0.0384, 30e-15, 2),
    ("code_10", 10, 0.50, 0.008, 0.0185, 35e-15, 3),
    ("code_15", 15, 0.45, 0.0101, -0.003, 30e-15, 4),
    ("code_16", 16, 0.45, 0.0101, -0.0131, 30e-15, 5),
    ("code_21", 21, 0.40, 0.0101, -0.0136, 35e-15, 6),
    ("code_30", 30, 0.30, 0.0101, -0.0045, 30e-15, 7),
    ("code_31", 31, 0.25, 0.0101, 0.0, 30e-15, 8),
]


class BenchError(Exception):
    pass


def figure(log, name):
    """The one integer that a log prints as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in place of one")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def build(work, top, sources):
    image = os.path.join(work, f"{top}.vvp")
    result = subprocess.run([IVERILOG, "-g2012", "-o", image, "-s", top] + sources,
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise BenchError(f"{top} does not build:\n{result.stdout}{result.stderr}")
    return image


def run(image, plusargs):
    result = subprocess.run([VVP, "-n", image] + plusargs, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"{os.path.basename(image)} stopped with code {result.returncode}:\n{log}")
    if re.search(r"^ERROR", log, re.MULTILINE):
        raise BenchError(f"{os.path.basename(image)} reported an error:\n{log}")
    return log


def case_plusargs(index, case):
    name, code, base, step, replica, cpd, seed = case
    draw = random.Random(seed)
    args = [f"+case={index}", f"+seed={seed}", f"+code={code}", f"+frames={FRAMES}",
            f"+cpd={cpd:g}", f"+vdd={VDD:g}", f"+trip_at_code0={base:g}", f"+trip_per_code={step:g}",
            f"+trip_offset_rep={replica:g}"]
    args += [f"+trip_offset{k}={round(draw.gauss(0.0, OFFSET_SIGMA), 4):g}" for k in range(16)]
    return args


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)
    rtl = sorted(os.path.relpath(path, ROOT) for path in glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    try:
        if not rtl:
            raise BenchError("no sources in rtl/")
        if not os.path.exists(os.path.join(ROOT, MODEL)):
            raise BenchError(f"{MODEL} is missing")
        bench = build(work, "tb_logic", ["tests/logic/tb_logic.sv"] + rtl + [MODEL])
        reset = build(work, "tb_reset", ["tests/logic/tb_reset.sv"] + rtl)

        # closed-loop cases
        failures = 0
        checks = 0
        for index, case in enumerate(CASES):
            log = run(bench, case_plusargs(index, case))
            with open(os.path.join(work, f"{case[0]}.log"), "w") as handle:
                handle.write(log)
            case_checks = figure(log, "checks")
            case_failures = figure(log, "failures")
            if case_checks == 0:
                raise BenchError(f"case {case[0]} made no checks")
            search = re.search(r"^search: code (\d+) at cycle (\d+)", log, re.MULTILINE)
            landed = f"code {search.group(1)} at cycle {search.group(2)}" if search else "no end of trim"
            print(f"case {case[0]}: {landed}, {case_checks} checks, {case_failures} failed")
            for line in re.findall(r"^FAIL .*$", log, re.MULTILINE)[:20]:
                print(f"  {line}")
            failures += case_failures
            checks += case_checks

        # reset test
        log = run(reset, [])
        with open(os.path.join(work, "reset.log"), "w") as handle:
            handle.write(log)
        samples = figure(log, "samples")
        unknown = figure(log, "unknown_outputs")
        if samples == 0:
            raise BenchError("the reset test took no samples")
        for line in re.findall(r"^UNKNOWN .*$", log, re.MULTILINE):
            print(f"  {line}")
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"closed loop: {checks} checks over {len(CASES)} cases, reset test: {samples} samples of out_vec")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
