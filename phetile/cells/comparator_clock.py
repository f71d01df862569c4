"""The comparator's clock inverter, clk to clkb for the latch's tail."""

import sys

from .. import rows
from .double_tail_comparator import CLOCK, Sizes, clock_row, core_row

NAME = CLOCK


def build(sizes=None):
    sizes = sizes or Sizes()
    return clock_row(sizes, core_row(sizes)).build()


if __name__ == "__main__":
    sys.exit(rows.main(NAME, build))
