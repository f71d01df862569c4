"""Writes the netlist of every comparator topology at Sizes() and of every sizing candidate at its own sizes.

    python3 tests/cases/topologies/generate.py
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from phetile.cells.double_tail_comparator import Sizes  # noqa: E402
from phetile.studies import bias, sizing, topologies  # noqa: E402

COMMAND = "python3 tests/cases/topologies/generate.py"
SETS = ("first", "second", "layout", "third", "third_review", "recovery")


def cases():
    """(file name, sizes, topology) of every netlist of a whole comparator."""
    found = [(f"topology_{topology}.spice", Sizes(), topology) for topology in topologies.TOPOLOGIES]
    for name in [name for key in SETS for name in sizing.SETS[key]]:
        candidate = sizing.CANDIDATES[name]
        found.append((f"candidate_{name}.spice", candidate.sizes, candidate.topology))
    return found


def netlists():
    texts = {name: topologies.schematic(sizes, topology).spice(COMMAND) for name, sizes, topology in cases()}
    texts["bias_branch.spice"] = f"* written by {COMMAND}\n" + bias.branch_subcircuit(Sizes())
    return texts


def main():
    for name, text in netlists().items():
        (HERE / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
