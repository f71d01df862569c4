"""The first stage's reset switches: two pMOS that precharge dip and din to vdd while clkd is low."""

import sys

from .. import rows
from ..rows import RowCell, mirror_pair, unit_width
from .double_tail_comparator import DRAWN, nmos_first_stage

NAME = "reset_switch"
PORTS = ["clkd", "dip", "din", "vdd"]
PAIRS = [("dip", "din")]
GAP = 340


def placements(sizes=None):
    devices = {device.name: device for device in nmos_first_stage(sizes or DRAWN)}
    x = -GAP // 2 - unit_width(devices["RP"])
    return mirror_pair(devices["RP"], devices["RN"], x, mirrored=True)


def build(sizes=None):
    return RowCell(NAME, PORTS, placements(sizes), pairs=PAIRS).build()


if __name__ == "__main__":
    sys.exit(rows.main(NAME, build))
