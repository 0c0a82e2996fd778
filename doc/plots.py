"""Writes the frame plots of doc/ from the waveforms of a frame bench run.

The PNG files it writes are generated: rerun `make plots FRAME=<run folder>` after a sign-off run
(the folder holds one subfolder a corner, each with dark/ and lit/).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from frame_post import frame_figures, photocurrents, saved_names  # noqa: E402
from lv_nodes import column_names  # noqa: E402
from measure import fit_line, load_wrdata  # noqa: E402

CORNERS = {"tt": (1.2, 1.8), "slow": (1.08, 1.65), "fast": (1.32, 1.95)}
PIXEL = 3


def load(folder, corner):
    names = saved_names() + column_names()
    return [load_wrdata(os.path.join(folder, corner, kind, "frame.txt"), names) for kind in ("dark", "lit")]


def transfer_curve(folder):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=90)
    current = photocurrents() * 1e9
    for corner, (vdd, vddh) in CORNERS.items():
        dark, lit = load(folder, corner)
        result = frame_figures(dark, lit, vdd, vddh, column_names())
        values = (result["dark"] - result["lit"]) * 2.0 ** result["recorded"]
        slope, offset = fit_line(current, values)
        axis.loglog(current, values, "o", markersize=3, label=f"{corner}, {max(result['deviation']):.2f} % worst")
        axis.loglog(current, slope * current + offset, "-", linewidth=0.8)
    axis.set_xlabel("photocurrent (nA)")
    axis.set_ylabel("Man x 2^EXP (V)")
    axis.set_title("Reconstructed value and fitted line, extracted pixel")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "frame_values.png"))


def waveforms(folder):
    _, lit = load(folder, "tt")
    time = lit["time"] * 1e6
    shown = (time > 225) & (time < 304)
    figure, axes = plt.subplots(3, 1, figsize=(6, 5), dpi=90, sharex=True)
    axes[0].plot(time[shown], lit[f"v(pd{PIXEL})"][shown], label=f"pd{PIXEL}")
    axes[0].plot(time[shown], lit[f"v(xdut.xpix{PIXEL}.cs)"][shown], label="Cs")
    axes[0].plot(time[shown], lit["v(vrail)"][shown], label="vrail")
    axes[1].plot(time[shown], lit[f"v(xdut.xpix{PIXEL}.q)"][shown], label="latch q")
    axes[1].plot(time[shown], lit[f"v(xdut.xpix{PIXEL}.out1)"][shown], label="out1")
    axes[2].plot(time[shown], lit["v(xdut.xpix7.pdx)"][shown], label="pdx of pixel 7")
    axes[2].plot(time[shown], lit["v(xdut.xpix0.pdx)"][shown], label="pdx of pixel 0")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="upper right")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"Checks 2 and 3 and the transfer at tt, pixel {PIXEL}, extracted pixel")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "frame_waveforms.png"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py FRAME_RUN_FOLDER")
    transfer_curve(sys.argv[1])
    waveforms(sys.argv[1])
