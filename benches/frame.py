"""Frame bench: a dark and a lit frame of the whole column, each after its own trim, run side by side."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frame_post import frame_figures, photocurrents, report, saved_names  # noqa: E402
from lv_nodes import NetlistError, column_names  # noqa: E402
from measure import MeasureError, load_wrdata  # noqa: E402

ROOT = os.getcwd()

# trim, frame start, TINT of 256 us and the mantissa readout during the next frame
# a shorter FRAME_STOP_US is for profiling a window of the run, and the figures then fail
STOP_US = float(os.environ.get("FRAME_STOP_US", 390))
STEPS_NS = (50, 40)

DECK = """molsnap frame, {kind}
.option method=gear reltol=1e-4 gmin=1e-15
.include {header}
.include {netlist}
.include {root}/spice/replica.spice
.include {root}/spice/column.spice
.include {root}/benches/column_drive.inc
.model ctl d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/column_control"]

{sources}

.control
* XSPICE forces trtol to 1 and ignores the option, so the truncation tolerance is set here
set xtrtol=7
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 10n {stop}u 0 {step}n
rusage all
wrdata frame.txt {saved}
.endc
.end
"""


def sources(kind):
    if kind == "dark":
        return "* no light"
    return "\n".join(f"ipd{pixel} pd{pixel} 0 {current:.6e}" for pixel, current in enumerate(photocurrents()))


def start(kind, context, saved, step):
    folder = os.path.join(context["folder"], kind)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "frame.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(kind=kind, sources=sources(kind), saved=" ".join(saved), stop=f"{STOP_US:g}",
                                 step=f"{step:g}", **context))
    log = open(os.path.join(folder, "frame.log"), "w")
    return folder, log, subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, log, process):
    """True once the run is whole, False for a stop with a time step too small."""
    code = process.wait()
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    if "Timestep too small" in text:
        return False
    if code != 0 or "simulation(s) aborted" in text:
        raise MeasureError(f"ngspice failed in {folder}, see frame.log")
    return True


def run(kind, context, saved):
    # a solve on a register edge can return NaN, which stops the run with a time step too small at a
    # point that depends on every time point before it; a stopped run is repeated once at the second
    # maximum step, which moves those points, and says so
    for attempt, step in enumerate(STEPS_NS):
        if attempt:
            os.replace(os.path.join(context["folder"], kind, "frame.log"),
                       os.path.join(context["folder"], kind, f"frame_{STEPS_NS[attempt - 1]:g}ns.log"))
        if finish(*start(kind, context, saved, step)):
            if attempt:
                print(f"{kind} frame stopped with a time step too small at a {STEPS_NS[0]:g} ns maximum step "
                      f"and was run again at {step:g} ns")
            return os.path.join(context["folder"], kind)
    raise MeasureError(f"{kind} frame stopped with a time step too small at every maximum step {STEPS_NS}")


def main():
    context = {
        "folder": os.environ["SIGNOFF_DIR"], "root": ROOT,
        "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
    }
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddh = float(os.environ["SIGNOFF_VDDH"])
    lv = column_names()
    saved = saved_names() + lv

    # one ngspice process a frame
    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = list(pool.map(lambda kind: run(kind, context, saved), ("dark", "lit")))

    dark = load_wrdata(os.path.join(folders[0], "frame.txt"), saved)
    lit = load_wrdata(os.path.join(folders[1], "frame.txt"), saved)
    report(frame_figures(dark, lit, vdd, vddh, lv))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, NetlistError, KeyError, ValueError, OSError) as error:
        print(f"frame measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
