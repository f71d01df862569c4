"""Extracted wiring capacitance of a cell, summed by net and by pair of nets."""

import argparse
import re
import sys
from pathlib import Path

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18}

# the compact wiring model, in fF to ground, that the comparator's sizing assumed and its layout must keep
COMPACT_WIRING = {"dip": 3.0, "din": 3.0, "latp": 2.0, "latn": 2.0, "senp": 1.5, "senn": 1.5, "outp": 1.5,
                  "outn": 1.5, "tail": 5.0, "clkd": 4.0, "clkb": 2.0}


class WiringError(RuntimeError):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpa]?)[fF]?", text)
    if not match:
        raise WiringError(f"'{text}' is not a capacitance")
    return float(match.group(1)) * UNITS.get(match.group(2).lower(), 1.0)


def couplings(path):
    """Capacitance in fF between each pair of nets, from the C lines of an extracted netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror or error}") from None
    found = {}
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise WiringError(f"{path}: cannot read '{line.strip()}'")
        first, second, value = match.groups()
        pair = tuple(sorted((first, second)))
        found[pair] = found.get(pair, 0.0) + farads(value) * 1e15
    if not found:
        raise WiringError(f"{path} holds no capacitor")
    return found


def totals(pairs):
    """Each net's capacitance to every other net, in fF."""
    found = {}
    for (first, second), value in pairs.items():
        for net in (first, second):
            found[net] = found.get(net, 0.0) + value
    return found


def table(path, nets=None):
    pairs = couplings(path)
    sums = totals(pairs)
    missing = [net for net in nets or [] if net not in sums]
    if missing:
        raise WiringError(f"{path} has no capacitance on {', '.join(missing)}")
    lines = ["| net | wiring to every other net (fF) |", "|---|---|"]
    lines += [f"| `{net}` | {sums[net]:.3f} |" for net in (nets or sorted(sums))]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.wiring")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*")
    args = parser.parse_args(argv)
    try:
        print(table(args.netlist, args.nets or None), end="")
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
