"""The comparator's output buffers: a sense inverter and an output inverter a side, mirror-symmetric."""

import sys

from .. import rows
from ..rows import RowCell, mirror_pair, unit_width
from .double_tail_comparator import DRAWN, two_inverter_outputs

NAME = "output_buffer"
PORTS = ["latp", "latn", "outp", "outn", "vdd", "vss"]
PAIRS = [("latp", "latn"), ("senp", "senn"), ("outp", "outn")]
GAP = 340


def placements(sizes=None):
    devices = {device.name: device for device in two_inverter_outputs(sizes or DRAWN)}
    found = []
    for sense, output in ((("SPN", "SNN"), ("OPN", "ONN")), (("SPP", "SNP"), ("OPP", "ONP"))):
        x = -GAP // 2 - unit_width(devices[sense[0]])
        found += mirror_pair(devices[sense[0]], devices[sense[1]], x)
        x -= GAP + unit_width(devices[output[0]])
        found += mirror_pair(devices[output[0]], devices[output[1]], x)
    return found


def build(sizes=None):
    return RowCell(NAME, PORTS, placements(sizes), pairs=PAIRS).build()


if __name__ == "__main__":
    sys.exit(rows.main(NAME, build))
