"""Symmetry check of the comparator's extracted wiring: mirrored nets carry the same capacitance."""

import argparse
import sys

from ..wiring import WiringError, couplings, totals
from .listed import run

PAIRS = [("dip", "din"), ("latp", "latn"), ("outp", "outn"), ("inp", "inn")]
TOLERANCE_FF = 0.1
NETLIST = "build/signoff/double_tail_comparator/netlists/double_tail_comparator.spice"


def check(path, pairs=PAIRS, tolerance=TOLERANCE_FF):
    """One line a pair and the failures, keyed symmetry:FIRST-SECOND; a net the netlist lacks is a failure."""
    sums = totals(couplings(path))
    lines, failures = [], {}
    for first, second in pairs:
        key = f"symmetry:{first}-{second}"
        missing = [net for net in (first, second) if net not in sums]
        if missing:
            failures[key] = f"symmetry: {', '.join(missing)} not in {path}"
            continue
        difference = sums[first] - sums[second]
        lines.append(f"{first} {sums[first]:.3f} fF, {second} {sums[second]:.3f} fF, difference {difference:+.3f} fF")
        # rounded to the attofarad, so that a difference of exactly the tolerance passes
        if round(abs(difference), 3) > tolerance:
            failures[key] = f"symmetry: {first} and {second} differ by {abs(difference):.3f} fF, over {tolerance} fF"
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.checks.symmetry",
                                     description="Hold mirrored nets of an extracted netlist to equal capacitance.")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    return run("symmetry", lambda: check(args.netlist), args.pending, (WiringError,))


if __name__ == "__main__":
    sys.exit(main())
