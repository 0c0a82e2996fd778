import argparse
import re
import sys
from pathlib import Path

SENSITIVE = ["pd", "pdx", "cs", "q", "qb", "out1", "clrm", "cmp_rail"]
SUPPLIES = {"vss", "vdd", "vddh", "vrail"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(path):
    """Capacitance between every pair of nets, in farads, keyed by the sorted pair."""
    pairs = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4 or "=" in fields[3]:
            raise NetlistError(f"{path}:{number}: capacitor needs two nets and a value: {line.strip()}")
        try:
            farads = value(fields[3])
        except NetlistError as error:
            raise NetlistError(f"{path}:{number}: {error}") from None
        first, second = fields[1], fields[2]
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + farads
    return pairs


def summary(pairs, nets=SENSITIVE, supplies=SUPPLIES, count=3):
    """For each net, its total and its largest couplings to nets that are not supplies."""
    rows = {}
    for net in nets:
        total = 0.0
        others = []
        for (first, second), farads in pairs.items():
            if net not in (first, second):
                continue
            total += farads
            other = second if first == net else first
            if other not in supplies:
                others.append((farads, other))
        others.sort(key=lambda item: (-item[0], item[1]))
        rows[net] = (total, [(other, farads) for farads, other in others[:count]])
    return rows


def table(rows):
    lines = [f"{'net':<9} {'total fF':>9}  largest couplings (fF)"]
    for net, (total, largest) in rows.items():
        listed = ", ".join(f"{other} {farads * 1e15:.3f}" for other, farads in largest)
        lines.append(f"{net:<9} {total * 1e15:9.2f}  {listed}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of the pixel's sensitive nodes")
    parser.add_argument("netlist", nargs="?", default="build/extracted/pixel.spice")
    parser.add_argument("--count", type=int, default=3)
    parser.add_argument("--net", action="append", help="net to report (default: the sensitive nodes)")
    arguments = parser.parse_args(argv)
    try:
        pairs = read(arguments.netlist)
    except (OSError, NetlistError) as error:
        print(error, file=sys.stderr)
        return 1
    print(table(summary(pairs, arguments.net or SENSITIVE, count=arguments.count)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
