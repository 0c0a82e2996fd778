"""Model bench: parameters from block runs, then the model against a short transistor frame."""

import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402
from measure import MeasureError, crossings, load_wrdata, sample  # noqa: E402
from model_post import (agreement, bisect, code_line, full_scale, parse_model, photocurrents,  # noqa: E402
                        transfer_parameters, transistor_reads, values)

ROOT = os.getcwd()
US = 1e-6
TINT = 184
MROW = 5
LIT_ROWS = (0, 1, 2, 3)
DARK_ROW = 4
TRIP_CODES = (8, 24)
TRIP_STEPS = 7
STEPS_NS = (50, 40)

# transfer and readout of one column: a dark pixel and three lit ones, integrated together for
# WINDOW, then the storage reset, the shutter and one 5 us read a row as the frame's mantissa reads
WINDOW = 20 * US
RELEASE = 2 * US
LIGHT_END = RELEASE + WINDOW
READS = LIGHT_END + 4 * US
ROW = 5 * US
TRANSFER_DROPS = (0.0, 0.25, 0.5, 0.75)
DESIGN_CPD = 30e-15
EDGE = 3e-9

TRANSFER = """model transfer
.option method=gear reltol=1e-4 gmin=1e-15
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vddh vddh 0 {{vddh}}
vrail vrail 0 {{vdd}}
iibias vddh ibias 0.25u
.subckt line in out c=60f
rdrive in out 2k
cline out 0 {{c}}
.ends line
xload col col_rep ld ld_rep ibias nbias vdd 0 column_load
xsample col col_rep sel smp flag_en vout flag vdd 0 sample_hold
ccol col 0 50f
ccolrep col_rep 0 10f
cnext vout 0 50f
{pixels}
{drives}
vlow s_low 0 0
vhigh s_high 0 {{vddh}}
vrail_n s_rail 0 {{vdd}}
xl_crst s_high crst_n line c=80f
xl_cmp s_low cmp_en line c=80f
xl_cmp_n s_rail cmp_en_n line c=50f
xl_sel s_low sel line c=10f
xl_flag_en s_low flag_en line c=10f
xl_ld_rep s_low ld_rep line c=10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran 10n {stop}u 0 20n
wrdata transfer.txt {saved}
.endc
.end
"""

# the slice cut to five pixels, the blocks and wire loads of spice/column.spice kept
COLUMN = """.subckt column pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 vout flag vrail col col_rep pd_rep
+ wake boost grst_n grst_rep_n arm_n crst_n cmp_en eval srst_n sh_n wr clr frc rs_rep rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15
+ ld ld_rep sel smp flag_en code4 code3 code2 code1 code0 ibias vref vdd vddh vss
xpix0 pd0 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs0 vdd vddh vrail vss pixel
xpix1 pd1 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs1 vdd vddh vrail vss pixel
xpix2 pd2 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs2 vdd vddh vrail vss pixel
xpix3 pd3 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs3 vdd vddh vrail vss pixel
xpix4 pd4 col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs4 vdd vddh vrail vss pixel
* the photodiode ports of the absent pixels need a path to ground
{idle}
xreplica pd_rep col_rep grst_rep_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs_rep frc vref vdd vddh vrail vss replica
xload col col_rep ld ld_rep ibias nbias vdd vss column_load
xsample col col_rep sel smp flag_en vout flag vdd vss sample_hold
xtrim code4 code3 code2 code1 code0 wake boost cmp_en vrail cmp_en_n vdd vddh vss trim_dac
ccol col vss 50f
ccolrep col_rep vss 10f
crail vrail vss 50f
crailn cmp_en_n vss 50f
.ends column
"""

FRAME = """model reference frame
.option method=gear reltol=1e-4 gmin=1e-15
.include {header}
.include {netlist}
.include {root}/spice/replica.spice
{column}
.include {root}/benches/column_drive.inc
.model ctl d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/column_control_model"]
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

FRAME_SAVED = ["v(vout)", "v(mvalid)", "v(row3)", "v(row2)", "v(row1)", "v(row0)", "v(exp1)", "v(exp0)",
               "v(trim_done)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"] + \
              [f"v(pd{p})" for p in range(5)] + [f"v(xdut.xpix{p}.cs)" for p in range(5)]


def pwl(level, intervals, high_first=False):
    """Piecewise-linear source at level inside each (start, end), 0 outside, or the reverse."""
    outside, inside = (level, 0.0) if high_first else (0.0, level)
    points = [(0.0, outside)]
    for start, end in intervals:
        points += [(start, outside), (start + EDGE, inside), (end, inside), (end + EDGE, outside)]
    return "pwl(" + " ".join(f"{t * 1e6:.4f}u {v:g}" for t, v in points) + ")"


def run(deck_text, name, folder):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        output = handle.read()
    if "Timestep too small" in output:
        return None
    if code != 0 or "simulation(s) aborted" in output:
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    return output


def transfer(context):
    vdd, vddh = context["vdd"], context["vddh"]
    currents = [drop * vdd * DESIGN_CPD / WINDOW for drop in TRANSFER_DROPS]
    pixels = []
    for k, current in enumerate(currents):
        pixels.append(f"xpix{k} pd{k} col grst_n crst_n arm_n cmp_en cmp_en_n eval srst_n sh_n wr clr rs{k} "
                      f"vdd vddh vrail 0 pixel")
        pixels.append(f"ipd{k} pd{k} 0 {pwl(current, [(0.0, LIGHT_END)])}")

    # latch set and cleared, and Cs cleared, while grst_n holds pd, so that the window starts as a
    # dark pixel's does after check 1
    rows = [(READS + k * ROW, READS + (k + 1) * ROW) for k in range(len(currents))]
    drives = {
        "grst_n": (vddh, [(0.0, RELEASE)], True, 80),
        "arm_n": (vdd, [(0.2 * US, 0.7 * US)], True, 80),
        "eval": (vdd, [(1.0 * US, 1.5 * US)], False, 80),
        "clr": (vdd, [(1.0 * US, 1.5 * US)], False, 80),
        "wr": (vddh, [(1.0 * US, 1.5 * US)], False, 80),
        "srst_n": (vddh, [(LIGHT_END + 0.5 * US, LIGHT_END + 1.5 * US)], True, 80),
        "sh_n": (vddh, [(LIGHT_END + 2.5 * US, LIGHT_END + 3.5 * US)], True, 80),
        "ld": (vdd, rows, False, 10),
        "smp": (vdd, [(start, start + 4 * US) for start, _ in rows], False, 10),
    }
    for k, interval in enumerate(rows):
        drives[f"rs{k}"] = (vddh, [interval], False, 10)
    lines = []
    for name, (level, intervals, high_first, load) in drives.items():
        lines.append(f"v_{name} s_{name} 0 {pwl(level, intervals, high_first)}")
        lines.append(f"xl_{name} s_{name} {name} line c={load}f")

    stored = [f"v(xpix{k}.cs)" for k in range(len(currents))]
    pds = [f"v(pd{k})" for k in range(len(currents))]
    saved = pds + stored + ["v(vout)"]
    stop = rows[-1][1] / US + 0.1
    text = TRANSFER.format(pixels="\n".join(pixels), drives="\n".join(lines), saved=" ".join(saved),
                           stop=f"{stop:g}", **context)
    if run(text, "transfer", context["folder"]) is None:
        raise MeasureError("the transfer run stopped with a time step too small")
    waves = load_wrdata(os.path.join(context["folder"], "transfer.txt"), saved)
    t = waves["time"]
    charge = [current * WINDOW for current in currents]
    pd = [sample(t, waves[name], LIGHT_END + 0.3 * US) for name in pds]
    before = [sample(t, waves[name], LIGHT_END + 2.4 * US) for name in pds]
    after = [sample(t, waves[name], LIGHT_END + 3.8 * US) for name in stored]
    held = [start + 4.8 * US for start, _ in rows]
    at_read = [sample(t, waves[name], at) for name, at in zip(stored, held)]
    vout = [sample(t, waves["v(vout)"], at) for at in held]
    for k in range(len(currents)):
        print(f"transfer pixel {k}: charge {charge[k] * 1e15:.2f} fC, pd {pd[k]:.4f} V, "
              f"cs {after[k]:.4f} V, vout {vout[k]:.4f} V")
    parameters, ratio = transfer_parameters(charge, pd, before, after, at_read, vout)
    print(f"share ratio of Cs to pd drops {ratio:.4f}")
    return parameters


TRIP_LOOP = """alter vcode0 = {bit0}
alter vcode1 = {bit1}
alter vcode2 = {bit2}
alter vcode3 = {bit3}
alter vcode4 = {bit4}
set low = {low}
set high = {high}
repeat {steps}
let middle = ($low + $high) / 2
set level = "$&middle"
alter vref = $level
tran 10n 8.5u 0 50n uic
meas tran pd_held find v(pd_rep) at=3.99u
meas tran latch find v(xreplica.xpixel.q) at=8.4u
meas tran rail find v(vrail) at=6.5u
echo "trip code {code} level $level pd_held $&pd_held latch $&latch rail $&rail"
if latch > {half}
set low = "$level"
else
set high = "$level"
end
destroy all
end
"""
TRIP_LINE = re.compile(r"^trip code (\d+) level (\S+) pd_held (\S+) latch (\S+) rail (\S+)$")


def trips(context):
    """Replica trip against code, as the trim bench measures it, with the rail and the release kick.

    The bisections of every code run in one ngspice process, so that the kit is read once, and the
    levels and decisions that it prints are replayed through the bisection here, which must reach
    the same levels.
    """
    circuit, control = trim.TRIP.split(".control", 1)
    if "meas tran latch" not in control:
        raise MeasureError("the trim bench's trip deck changed, its latch measure is gone")
    vdd = context["vdd"]
    low, high = 0.3 * vdd, 0.75 * vdd
    sources = "\n".join(f"vcode{bit} code{bit} 0 0" for bit in range(5))
    loops = [TRIP_LOOP.format(code=code, low=f"{low:.6f}", high=f"{high:.6f}", steps=TRIP_STEPS, half=vdd / 2,
                              **{f"bit{bit}": vdd if code >> bit & 1 else 0 for bit in range(5)})
             for code in TRIP_CODES]
    deck = circuit.format(codes=sources, level=f"{low:.6f}", **context) + \
        ".control\nset num_threads=1\n" + "".join(loops) + ".endc\n.end\n"
    output = run(deck, "trips", context["folder"])
    if output is None:
        raise MeasureError("a trip run stopped with a time step too small")
    steps = {code: [] for code in TRIP_CODES}
    for line in output.splitlines():
        match = TRIP_LINE.match(line.strip())
        if match:
            code = int(match.group(1))
            if code not in steps:
                raise MeasureError(f"trip run reports code {code}")
            steps[code].append(tuple(float(match.group(k)) for k in range(2, 6)))

    found, kicks, rails = [], [], []
    for code in TRIP_CODES:
        recorded = iter(steps[code])

        def decide(level):
            try:
                at, pd_held, latch, rail = next(recorded)
            except StopIteration:
                raise MeasureError(f"trip run at code {code} printed too few steps") from None
            if abs(at - level) > 1e-5:
                raise MeasureError(f"trip run at code {code} stepped to {at:.6f} V, not {level:.6f} V")
            rails.append((code, rail))
            return latch > vdd / 2, pd_held

        trip, kick = bisect(decide, low, high, TRIP_STEPS)
        if next(recorded, None) is not None:
            raise MeasureError(f"trip run at code {code} printed more steps than the bisection took")
        rail = [value for at, value in rails if at == code]
        print(f"replica trip at code {code}: {trip:.4f} V, rail {sum(rail) / len(rail):.4f} V, "
              f"release kick {kick * 1e3:.2f} mV")
        found.append(trip)
        kicks.append(kick)
    trip_at_code0, trip_per_code = code_line(TRIP_CODES, found)
    levels = [sum(v for at, v in rails if at == code) / len([1 for at, _ in rails if at == code])
              for code in TRIP_CODES]
    rail_at_code0, rail_per_code = code_line(TRIP_CODES, levels)
    return {
        "trip_at_code0": trip_at_code0, "trip_per_code": trip_per_code,
        "rail_at_code0": rail_at_code0, "rail_per_code": rail_per_code,
        "release_kick": sum(kicks) / len(kicks),
    }


def frame(context, currents):
    idle = "\n".join(f"rpd{p} pd{p} vss 1g" for p in range(5, 16))
    sources = "\n".join(f"ipd{row} pd{row} 0 {current:.6e}" for row, current in zip(LIT_ROWS, currents))
    # trim, frame start, TINT and the reads of the next frame's first rows
    stop = 46 + TINT + 3 + MROW * (DARK_ROW + 1) + 2
    for attempt, step in enumerate(STEPS_NS):
        text = FRAME.format(column=COLUMN.format(idle=idle), sources=sources, saved=" ".join(FRAME_SAVED),
                            stop=stop, step=step, **context)
        if run(text, f"frame_{step}ns", context["folder"]) is not None:
            if attempt:
                print(f"reference frame stopped with a time step too small at {STEPS_NS[0]} ns and ran again at {step} ns")
            return load_wrdata(os.path.join(context["folder"], "frame.txt"), FRAME_SAVED)
    raise MeasureError(f"reference frame stopped with a time step too small at every maximum step {STEPS_NS}")


def transistor_code(waves, vdd):
    done = crossings(waves["time"], waves["v(trim_done)"], vdd / 2, "rise")
    if len(done) != 1:
        raise MeasureError(f"{len(done)} search ends in the reference frame")
    code = 0
    for bit in range(4, -1, -1):
        code = 2 * code + (sample(waves["time"], waves[f"v(code{bit})"], done[0] + 2 * US) > vdd / 2)
    return code


def model(context, parameters, currents):
    image = os.path.join(ROOT, "build", "rtl", "column_model_frame")
    if not os.path.exists(image):
        raise MeasureError(f"{image} is missing, run make rtl")
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+vdd={context['vdd']:g}", f"+vddh={context['vddh']:g}"]
    # the parameters of this corner, for the model's long records outside CI
    with open(os.path.join(context["folder"], "model_parameters.txt"), "w") as handle:
        handle.write("\n".join(arguments) + "\n")
    arguments += [f"+reads={DARK_ROW + 1}"]
    arguments += [f"+ipd{row}={current:.9g}" for row, current in zip(LIT_ROWS, currents)]
    result = subprocess.run(["vvp", "-n", image] + arguments, cwd=context["folder"], capture_output=True, text=True)
    with open(os.path.join(context["folder"], "model.log"), "w") as handle:
        handle.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError("the model's frame failed, see model.log")
    return parse_model(result.stdout)


def main():
    context = {
        "folder": os.environ["SIGNOFF_DIR"], "root": ROOT,
        "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]), "vddh": float(os.environ["SIGNOFF_VDDH"]),
    }
    began = time.monotonic()

    parameters = transfer(context)
    parameters.update(trips(context))
    for name, value in parameters.items():
        print(f"parameter {name} = {value:.6g}")
    extracted = time.monotonic()

    currents = photocurrents(parameters["cpd"], context["vdd"], TINT * US)
    waves = frame(context, currents)
    reference = transistor_reads(waves, context["vdd"], DARK_ROW + 1)
    code_transistor = transistor_code(waves, context["vdd"])
    simulated = time.monotonic()

    code_model, reads = model(context, parameters, currents)
    lit_transistor = values(reference, LIT_ROWS, DARK_ROW)
    lit_model = values(reads, LIT_ROWS, DARK_ROW)
    exponents = [lit_transistor[row][0] for row in LIT_ROWS]
    if len(set(exponents)) != len(exponents):
        raise MeasureError(f"the reference pixels share an exponent: {exponents}")
    scale = full_scale(parameters, context["vdd"])
    error, worst = agreement(lit_model, lit_transistor, scale)

    print(f"trim code: transistors {code_transistor}, model {code_model}")
    for row in LIT_ROWS:
        print(f"pixel {row}: {currents[row] * 1e9:.4f} nA, exp {lit_transistor[row][0]} transistors, "
              f"{lit_model[row][0]} model, value {lit_transistor[row][1]:.4f} V transistors, "
              f"{lit_model[row][1]:.4f} V model")
    print(f"full scale {scale:.4f} V, worst pixel {worst}")
    print(f"minutes: extraction {(extracted - began) / 60:.2f}, frame {(simulated - extracted) / 60:.2f}, "
          f"model {(time.monotonic() - simulated) / 60:.2f}")
    print(f"error_pct_fs = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
