"""The comparator's input pair: a common-centroid nMOS array of facing rows in a p-tap ring."""

import sys

from .. import rows
from ..array import DRAIN_SPACING, Array

NAME = "input_pair"
PATTERN = "DABABD/DBABAD"
BODY = "vss"
PORTS = ["dip", "din", "inp", "inn", "tail", "vss"]
NETS = {
    "A": {"drain": "dip", "gate": "inp", "source": "tail"},
    "B": {"drain": "din", "gate": "inn", "source": "tail"},
}
UNIT_W = 4000
UNIT_L = 350
FINGERS = 2


def array(pattern=PATTERN, w=UNIT_W, l=UNIT_L, nf=FINGERS, bare=False, facing=True):
    return Array(pattern, w=w, l=l, nf=nf, nets=NETS, body=BODY, name=NAME, ports=PORTS, drain_spacing=DRAIN_SPACING,
                 bare=bare, facing=facing)


def build(**sizes):
    return array(**sizes).build()


if __name__ == "__main__":
    sys.exit(rows.main(NAME, build))
