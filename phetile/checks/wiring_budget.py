"""The comparator's extracted wiring against the compact wiring model that its sizing assumed."""

import argparse
import sys

from ..cells import double_tail_comparator
from ..wiring import COMPACT_WIRING, WiringError, couplings, totals
from .listed import run

NETLIST = "build/signoff/double_tail_comparator/netlists/double_tail_comparator.spice"
# no drain wire may run beside the tail
COUPLING_FF = {("dip", "tail"): 0.5, ("din", "tail"): 0.5}


def budgets(design=None):
    """The compact model's nets that the design has; a net of the model that it lacks (clkd) is not held."""
    cell = design or double_tail_comparator.schematic()
    nets = {net for device in cell.devices for net in (device.drain, device.gate, device.source)}
    return {net: value for net, value in COMPACT_WIRING.items() if net in nets}


def check(path, limits, coupling=COUPLING_FF):
    """Lines of every figure, and the failures keyed wiring:NET or wiring:NET-NET."""
    pairs = couplings(path)
    sums = totals(pairs)
    lines, failures = [], {}
    for net, limit in limits.items():
        if net not in sums:
            failures[f"wiring:{net}"] = f"wiring: {net} not in {path}"
            continue
        lines.append(f"{net} {sums[net]:.3f} fF, budget {limit} fF")
        # rounded to the attofarad, so that a net at exactly its budget passes
        if round(sums[net], 3) > limit:
            failures[f"wiring:{net}"] = f"wiring: {net} carries {sums[net]:.3f} fF, over its budget of {limit} fF"
    for (first, second), limit in coupling.items():
        missing = [net for net in (first, second) if net not in sums]
        if missing:
            failures[f"wiring:{first}-{second}"] = f"wiring: {', '.join(missing)} not in {path}"
            continue
        value = pairs.get(tuple(sorted((first, second))), 0.0)
        lines.append(f"{first} to {second} {value:.3f} fF, budget {limit} fF")
        if round(value, 3) > limit:
            failures[f"wiring:{first}-{second}"] = (f"wiring: {first} couples {value:.3f} fF to {second}, "
                                                    f"over its budget of {limit} fF")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.checks.wiring_budget",
                                     description="Hold the comparator's extracted wiring to the compact wiring model.")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    return run("wiring", lambda: check(args.netlist, budgets()), args.pending, (WiringError,))


if __name__ == "__main__":
    sys.exit(main())
