"""Trim bench: the search in d_cosim, then the replica's trip at the trimmed and the middle code."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, load_wrdata, sample  # noqa: E402

ROOT = os.getcwd()
CLOCK = 1e-6
MIDDLE_CODE = 16
STEPS = 11
SEARCH_STEPS_NS = (50, 40)

SEARCH = """trim search
.option method=gear reltol=1e-4 gmin=1e-15
.include {header}
.include {netlist}
.include {root}/spice/replica.spice
.include {root}/spice/column.spice
.include {root}/benches/column_drive.inc
.model ctl d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/column_control"]
.control
set wr_singlescale
set wr_vecnames
save v(rst_n) v(trim_done) v(code4) v(code3) v(code2) v(code1) v(code0)
* XSPICE forces trtol to 1 and ignores the option, so the truncation tolerance is set here
set xtrtol=7
tran 10n 46u 0 {step}n
wrdata search.txt v(rst_n) v(trim_done) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
"""

# one search step driven by the bench, replica and rail alone, as the logic drives it: force and arm
# in a cycle before the step, storage reset with pd floating, then wake and evaluate. The trip is
# the level that pd holds after the release and before the storage reset, the replica's counterpart of
# an array pixel's integrated level, because the storage reset's kick on pd falls on both alike.
TRIP = """trim trip
.option method=gear reltol=1e-4 gmin=1e-15
.include {header}
.include {netlist}
.include {root}/spice/replica.spice
vdd vdd 0 {{vdd}}
vddh vddh 0 {{vddh}}
vref vref_src 0 {level}
rref vref_src vref 10k
iibias vddh ibias 0.25u
.subckt line in out c=60f
rdrive in out 2k
cline out 0 {{c}}
.ends line
{codes}
vwake s_wake 0 pwl(0 0 0.2u 0 0.203u {{vdd}})
vboost s_boost 0 pwl(0 0 0.5u 0 0.503u {{vdd}})
vfrc s_frc 0 pwl(0 0 2u 0 2.003u {{vddh}} 3u {{vddh}} 3.003u 0)
varm s_arm_n 0 pwl(0 {{vdd}} 2u {{vdd}} 2.003u 0 3u 0 3.003u {{vdd}})
vsrst s_srst_n 0 pwl(0 {{vddh}} 4u {{vddh}} 4.003u 0 5u 0 5.003u {{vddh}})
vcmp s_cmp_en 0 pwl(0 0 5u 0 5.003u {{vdd}} 8u {{vdd}} 8.003u 0)
veval s_eval 0 pwl(0 0 6u 0 6.003u {{vdd}} 7u {{vdd}} 7.003u 0)
vlow s_low 0 0
vhigh s_high 0 {{vddh}}
xl_wake s_wake wake line c=10f
xl_boost s_boost boost line c=10f
xl_frc s_frc frc line c=10f
xl_arm s_arm_n arm_n line c=80f
xl_srst s_srst_n srst_n line c=80f
xl_cmp s_cmp_en cmp_en line c=80f
xl_eval s_eval eval line c=80f
xload col col_rep s_low s_low ibias nbias vdd 0 column_load
xtrim code4 code3 code2 code1 code0 wake boost cmp_en vrail cmp_en_n vdd vddh 0 trim_dac
crail vrail 0 50f
xreplica pd_rep col_rep s_high s_high arm_n cmp_en cmp_en_n eval srst_n s_high s_low s_low s_low frc vref vdd vddh vrail 0 replica
.control
tran 10n 8.5u 0 50n uic
meas tran pd_held find v(pd_rep) at=3.99u
meas tran latch find v(xreplica.xpixel.q) at=8.4u
.endc
.end
"""


class TimeStepError(MeasureError):
    pass


def run(deck_text, name, folder):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if "Timestep too small" in result.stdout + result.stderr:
        raise TimeStepError(f"ngspice stopped with a time step too small on {name}, see {name}.log")
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def measured(output, name):
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise MeasureError(f"measure {name} missing")


def search(context):
    # a solve just after a falling clock edge can stop the run with a time step too small (frame step
    # control note), so a stopped search is repeated once at the second maximum step, and says so
    folder = context["folder"]
    for attempt, step in enumerate(SEARCH_STEPS_NS):
        try:
            run(SEARCH.format(step=f"{step:g}", **context), "search", folder)
            break
        except TimeStepError:
            os.replace(os.path.join(folder, "search.log"), os.path.join(folder, f"search_{step:g}ns.log"))
            if attempt == len(SEARCH_STEPS_NS) - 1:
                raise MeasureError(f"the search stopped with a time step too small at every maximum step "
                                   f"{SEARCH_STEPS_NS}") from None
    if attempt:
        print(f"the search stopped with a time step too small at a {SEARCH_STEPS_NS[0]:g} ns maximum step "
              f"and was run again at {SEARCH_STEPS_NS[attempt]:g} ns")
    names = ["v(rst_n)", "v(trim_done)"] + [f"v(code{bit})" for bit in range(4, -1, -1)]
    waves = load_wrdata(os.path.join(context["folder"], "search.txt"), names)
    time = waves["time"]
    release = crossings(time, waves["v(rst_n)"], context["vdd"] / 2, "rise")
    done = crossings(time, waves["v(trim_done)"], context["vdd"] / 2, "rise")
    if len(release) != 1 or len(done) != 1:
        raise MeasureError(f"{len(release)} reset releases and {len(done)} search ends")
    if done[0] < release[0]:
        raise MeasureError("trim_done rose before the reset release")
    code = 0
    for bit in range(4, -1, -1):
        code = 2 * code + (sample(time, waves[f"v(code{bit})"], done[0] + 2e-6) > context["vdd"] / 2)
    cycles = (done[0] - release[0]) / CLOCK
    return code, cycles


def decides_reset(context, code, level):
    codes = "\n".join(
        f"vcode{bit} code{bit} 0 {context['vdd'] if code >> bit & 1 else 0}" for bit in range(5))
    output = run(TRIP.format(codes=codes, level=f"{level:.6f}", **context), f"trip_{code}_{level:.5f}",
                 context["folder"])
    return measured(output, "latch") > context["vdd"] / 2, measured(output, "pd_held")


def bisect(decide, low, high, steps=STEPS):
    """pd level at which decide(level) -> (resets, pd) stops calling for reset."""
    resets_low, _ = decide(low)
    resets_high, _ = decide(high)
    if not resets_low or resets_high:
        raise MeasureError(f"trip outside {low:.3f} V to {high:.3f} V")
    pd_low = pd_high = None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        resets, pd = decide(middle)
        if resets:
            low, pd_low = middle, pd
        else:
            high, pd_high = middle, pd
    if pd_low is None or pd_high is None:
        raise MeasureError("bisection never saw both decisions")
    return 0.5 * (pd_low + pd_high)


def trip(context, code):
    return bisect(lambda level: decides_reset(context, code, level), 0.25 * context["vdd"], 0.75 * context["vdd"])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    context = {
        "folder": folder, "root": ROOT,
        "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]), "vddh": float(os.environ["SIGNOFF_VDDH"]),
    }
    code, cycles = search(context)
    target = context["vdd"] / 2
    trimmed = trip(context, code)
    untrimmed = trip(context, MIDDLE_CODE)
    print(f"code = {code}")
    print(f"cycles = {cycles:.2f}")
    print(f"trip_v = {trimmed:.5f}")
    print(f"residual_mv = {abs(trimmed - target) * 1e3:.3f}")
    print(f"untrimmed_mv = {abs(untrimmed - target) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"trim measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
