"""The variants of the comparator that the sizing study judged beside the cell's own `direct` and drawn `release`."""

from dataclasses import replace

from ..cell import Cell
from ..cells import double_tail_comparator as comparator
from ..cells.double_tail_comparator import (NMOS, PMOS, Sizes, clk_first_stage, clock_buffer, crossed_outputs, device,
                                            direct, inverter, latch, nmos_first_stage, pair_devices, release,
                                            two_inverter_outputs)

TOPOLOGIES = ("release", "release_late", "pmos_release", "pmos_first", "limited", "limited_latch", "keeper",
              "crossed", "direct", "feedback", "stopped")

# the bias branch's current-setting device is this many units in series
BIAS_STACK = 4


def release_late(sizes):
    devices = clock_buffer(sizes) + nmos_first_stage(sizes)
    # the tail waits two more gate delays, while dip and din start to fall, to shorten the crowbar
    devices += inverter("CK3", sizes.clock_n, sizes.clock_p, "clkl", "clkd")
    devices += latch(sizes, "clkl")
    return devices + two_inverter_outputs(sizes)


def bias_branch(sizes):
    """vbp one pMOS diode below vdd and vbn one nMOS diode above vss, from a long nMOS stack on vdd.

    The stack's gate sits on vdd, so the branch has no state without current and needs no start-up.
    """
    devices = []
    node = "vbp"
    for index in range(1, BIAS_STACK + 1):
        below = "vss" if index == BIAS_STACK else f"vbs{index}"
        devices.append(device(f"YR{index}", NMOS, sizes.bias_stack, node, "vdd", below))
        node = below
    devices.append(device("YP", PMOS, sizes.bias_p, "vbp", "vbp", "vdd"))
    devices.append(device("YM", PMOS, sizes.bias_p, "vbn", "vbp", "vdd"))
    devices.append(device("YN", NMOS, sizes.bias_n, "vbn", "vbn", "vss"))

    # gate capacitors hold both rails against the limiters' drain swings
    devices.append(device("YCP", PMOS, sizes.bias_cap, "vdd", "vbp", "vdd"))
    devices.append(device("YCN", NMOS, sizes.bias_cap, "vss", "vbn", "vss"))
    return devices


def limited(sizes, first=True):
    """Both tails in series with a limiter whose gate sits on a bias rail."""
    devices = clock_buffer(sizes) + bias_branch(sizes)
    if first:
        devices += nmos_first_stage(sizes, tail_source="lim1")
        devices.append(device("T1L", NMOS, sizes.limit_n, "lim1", "vbn", "vss"))
    else:
        devices += nmos_first_stage(sizes)
    devices.append(device("T2L", PMOS, sizes.limit_p, "lim2", "vbp", "vdd"))
    devices += latch(sizes, "clkb", supply="lim2")
    return devices + two_inverter_outputs(sizes)


def keeper_outputs(sizes):
    # a clocked sense stage: its pull-up works only in reset, and cross-coupled keepers hold the loser high
    devices = []
    for side, node, sense, other in (("P", "latp", "senp", "senn"), ("N", "latn", "senn", "senp")):
        middle = "pre" + side.lower()
        devices.append(device("S" + side + "N", NMOS, sizes.sense_n, sense, node, "vss"))
        devices.append(device("S" + side + "P", PMOS, sizes.sense_p, sense, node, middle))
        devices.append(device("S" + side + "C", PMOS, sizes.precharge, middle, "clkd", "vdd"))
        devices.append(device("K" + side, PMOS, sizes.keeper, sense, other, "vdd"))
    devices += inverter("OP", sizes.output_n, sizes.output_p, "outp", "senp")
    devices += inverter("ON", sizes.output_n, sizes.output_p, "outn", "senn")
    return devices


def keeper(sizes):
    return clock_buffer(sizes) + nmos_first_stage(sizes) + latch(sizes, "clkb") + keeper_outputs(sizes)


def pmos_release(sizes):
    devices = clock_buffer(sizes) + nmos_first_stage(sizes)

    # pMOS triggers on dip and din feed the latch, so the second stage draws nothing until they fall
    for side, gate, other in (("P", "dip", "latn"), ("N", "din", "latp")):
        node, supply = "lat" + side.lower(), "sup" + side.lower()
        devices.append(device("I" + side, PMOS, sizes.trigger, supply, gate, "vdd"))
        devices.append(device("LP" + side, PMOS, sizes.latch_p, node, other, supply))
        devices.append(device("LN" + side, NMOS, sizes.latch_n, node, other, "vss"))
        devices.append(device("Q" + side, NMOS, sizes.release, node, gate, "vss"))
    return devices + two_inverter_outputs(sizes)


def pmos_first(sizes):
    # three inverters, because both the pMOS tail and the nMOS resets want the inverted clock
    devices = inverter("CK1", sizes.clock_n, sizes.clock_p, "clka", "clk")
    devices += inverter("CK2", sizes.clock_n, sizes.clock_p, "clkd", "clka")
    devices += inverter("CK3", sizes.driver_n, sizes.driver_p, "clkb", "clkd")

    # pMOS pair, drains reset to vss, rising while evaluating
    devices.append(device("T1", PMOS, sizes.tail, "tail", "clkb", "vdd"))
    devices += pair_devices(sizes.pair, PMOS)
    devices.append(device("RP", NMOS, sizes.reset, "dip", "clkb", "vss"))
    devices.append(device("RN", NMOS, sizes.reset, "din", "clkb", "vss"))

    # din rises first for a positive input and pulls latp low, so outp, its inverse, rises
    for side, gate, other in (("P", "din", "latn"), ("N", "dip", "latp")):
        node, supply = "lat" + side.lower(), "sup" + side.lower()
        devices.append(device("I" + side, NMOS, sizes.trigger, supply, gate, "vss"))
        devices.append(device("LN" + side, NMOS, sizes.latch_n, node, other, supply))
        devices.append(device("LP" + side, PMOS, sizes.latch_p, node, other, "vdd"))
        devices.append(device("Q" + side, PMOS, sizes.release, node, gate, "vdd"))

    # one inverter a side, tripping low so the latch falling to its balance point never switches it
    devices += inverter("OP", sizes.output_n, sizes.output_p, "outp", "latp")
    devices += inverter("ON", sizes.output_n, sizes.output_p, "outn", "latn")
    return devices


def crossed(sizes):
    return clock_buffer(sizes) + nmos_first_stage(sizes) + latch(sizes, "clkb") + crossed_outputs(sizes)


def split_first_stage(sizes, gates):
    """The clk-driven first stage with an nMOS switch between each side of the pair and the tail.

    gates maps each side's drain to the gate of its switch.
    """
    sides = {"inp": "tailp", "inn": "tailn"}
    devices = [replace(unit, source=sides[unit.gate]) if unit.gate in sides else unit for unit in clk_first_stage(sizes)]
    switches = [device("WP", NMOS, sizes.side_switch, "tailp", gates["dip"], "tail"),
                device("WN", NMOS, sizes.side_switch, "tailn", gates["din"], "tail")]
    # the switches follow the pair, ahead of the reset switches
    reset = next(index for index, unit in enumerate(devices) if unit.name == "RP")
    return devices[:reset] + switches + devices[reset:]


def feedback(sizes):
    """The published low-voltage double tail: cross-coupled pMOS on dip and din, each side cut by the other drain."""
    devices = inverter("CK1", sizes.clock_n, sizes.clock_p, "clkb", "clk")
    devices += split_first_stage(sizes, {"dip": "din", "din": "dip"})
    devices.append(device("CP", PMOS, sizes.control, "dip", "din", "vdd"))
    devices.append(device("CN", PMOS, sizes.control, "din", "dip", "vdd"))
    return devices + latch(sizes, "clkb") + crossed_outputs(sizes)


def stopped(sizes):
    """Each side of the pair cut once the latch has decided against it, so the losing drain stops falling.

    A high latp pulls senp low and cuts the din side, and a high latn cuts the dip side. The winning
    drain still falls to vss, which turns its release device off, so no current stays on.
    """
    devices = inverter("CK1", sizes.clock_n, sizes.clock_p, "clkb", "clk")
    devices += split_first_stage(sizes, {"dip": "senn", "din": "senp"})
    return devices + latch(sizes, "clkb") + crossed_outputs(sizes)


BUILDERS = {"release_late": release_late, "pmos_release": pmos_release, "pmos_first": pmos_first,
            "limited": limited, "limited_latch": lambda sizes: limited(sizes, first=False), "keeper": keeper,
            "crossed": crossed, "direct": direct, "feedback": feedback, "stopped": stopped, "release": release}


def schematic(sizes=None, topology="release"):
    """The comparator's subcircuit in one of TOPOLOGIES; direct is the cell's own schematic, release its drawn one."""
    if topology not in BUILDERS:
        raise ValueError(f"unknown topology '{topology}' (known: {', '.join(TOPOLOGIES)})")
    cell = Cell(comparator.NAME, ports=list(comparator.PORTS))
    cell.devices = BUILDERS[topology](sizes or Sizes())
    cell.notes.append(f"topology {topology}, schematic only")
    return cell
