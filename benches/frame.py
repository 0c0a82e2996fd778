"""Frame bench: a dark and a lit frame of the whole column, each after its own trim, run side by side."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frame_post import frame_figures, photocurrents, report, saved_names  # noqa: E402
from lv_nodes import NetlistError, column_names  # noqa: E402
from measure import MeasureError, load_wrdata  # noqa: E402

ROOT = os.getcwd()

# trim, frame start, TINT of 256 us and the mantissa readout during the next frame
# a shorter FRAME_STOP_US is for profiling a window of the run, and the figures then fail
STOP_US = float(os.environ.get("FRAME_STOP_US", 390))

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
tran 10n {stop}u 0 50n
rusage all
wrdata frame.txt {saved}
.endc
.end
"""


def sources(kind):
    if kind == "dark":
        return "* no light"
    return "\n".join(f"ipd{pixel} pd{pixel} 0 {current:.6e}" for pixel, current in enumerate(photocurrents()))


def start(kind, context, saved):
    folder = os.path.join(context["folder"], kind)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "frame.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(kind=kind, sources=sources(kind), saved=" ".join(saved), stop=f"{STOP_US:g}",
                                 **context))
    log = open(os.path.join(folder, "frame.log"), "w")
    return folder, log, subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, log, process):
    code = process.wait()
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    if code != 0 or "Timestep too small" in text or "simulation(s) aborted" in text:
        raise MeasureError(f"ngspice failed in {folder}, see frame.log")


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
    runs = [start(kind, context, saved) for kind in ("dark", "lit")]
    for run in runs:
        finish(*run)

    dark = load_wrdata(os.path.join(runs[0][0], "frame.txt"), saved)
    lit = load_wrdata(os.path.join(runs[1][0], "frame.txt"), saved)
    report(frame_figures(dark, lit, vdd, vddh, lv))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, NetlistError, KeyError, ValueError, OSError) as error:
        print(f"frame measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
