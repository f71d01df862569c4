"""Symmetry check of the comparator's extracted wiring: mirrored nets carry the same capacitance."""

import argparse
import sys

from ..wiring import WiringError, couplings, totals

PAIRS = [("dip", "din"), ("latp", "latn"), ("outp", "outn"), ("inp", "inn")]
TOLERANCE_FF = 0.1
NETLIST = "build/signoff/double_tail_comparator/netlists/double_tail_comparator.spice"


def check(path, pairs=PAIRS, tolerance=TOLERANCE_FF):
    """One line a pair and the failures; a net the netlist lacks is a failure."""
    sums = totals(couplings(path))
    lines, failures = [], []
    for first, second in pairs:
        missing = [net for net in (first, second) if net not in sums]
        if missing:
            failures.append(f"symmetry: {', '.join(missing)} not in {path}")
            continue
        difference = sums[first] - sums[second]
        lines.append(f"{first} {sums[first]:.3f} fF, {second} {sums[second]:.3f} fF, difference {difference:+.3f} fF")
        # rounded to the attofarad, so that a difference of exactly the tolerance passes
        if round(abs(difference), 3) > tolerance:
            failures.append(f"symmetry: {first} and {second} differ by {abs(difference):.3f} fF, over {tolerance} fF")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.checks.symmetry",
                                     description="Hold mirrored nets of an extracted netlist to equal capacitance.")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    args = parser.parse_args(argv)
    try:
        lines, failures = check(args.netlist)
    except WiringError as error:
        lines, failures = [], [f"symmetry: {error}"]
    for line in lines:
        print(line)
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"symmetry check {'failed' if failures else 'passed'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
