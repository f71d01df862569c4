"""Current and start-up of the comparator's bias branch at every corner and supply."""

import argparse
import sys
from pathlib import Path

from ..cell import Cell
from ..cells.double_tail_comparator import Sizes
from ..ngspice import SimulationError, corners, header, parallel, simulate
from . import topologies

RUNS = Path("build") / "bias"
SUPPLIES = (1.0, 1.2)
STACK_MODEL = "sky130_fd_pr__nfet_01v8_lvt"

# vdd ramps up in RAMP_NS, and the branch must be within 1 % of its operating point at STOP_NS
RAMP_NS = 100
STOP_NS = 1000
SETTLED = 0.01


def branch_subcircuit(sizes):
    cell = Cell("bias_branch", ports=["vdd", "vss", "vbp", "vbn"])
    cell.devices = topologies.bias_branch(sizes)
    return cell.spice("the bias study")


OPERATING_POINT = """
xbias vdd 0 vbp vbn bias_branch
vdd vdd 0 {vdd}
.control
op
let total_ua = -i(vdd) * 1e6
let vbp = v(vbp)
let vbn = v(vbn)
let stack_vth = @m.xbias.xyr{stack}.m{model}[vth]
print total_ua
print vbp
print vbn
print stack_vth
.endc
.end
"""

START_UP = """
xbias vdd 0 vbp vbn bias_branch
vdd vdd 0 pwl(0 0 {ramp}n {vdd})
.control
tran 0.1n {stop}n
let current = -i(vdd) * 1e6
meas tran final_ua avg current from = {late}n to = {stop}n
let target = final_ua * 0.9
meas tran rise when current = $&target rise = last
let rise_ns = rise * 1e9
print final_ua
print rise_ns
.endc
.end
"""

# one stack unit in its linear region gives beta and threshold for the hand calculation
CHARACTERISE = """
xunit drain gate 0 0 {model} l={l} w={w} nf=1
vgate gate 0 {vdd}
vdrain drain 0 {vds}
.control
op
let linear_ua = -i(vdrain) * 1e6
let unit_vth = @m.xunit.m{model}[vth]
print linear_ua
print unit_vth
.endc
.end
"""


def operating_point(corner, vdd, folder, sizes=None):
    sizes = sizes or Sizes()
    deck = (header(corner, vdd) + branch_subcircuit(sizes)
            + OPERATING_POINT.format(vdd=vdd, stack=topologies.BIAS_STACK, model=STACK_MODEL))
    found = simulate(deck, folder, ["total_ua", "vbp", "vbn", "stack_vth"])
    return {name: found[name][0] for name in ("total_ua", "vbp", "vbn", "stack_vth")}


def start_up(corner, vdd, folder, sizes=None):
    """Current at the end of a slow vdd ramp, and when it last rose through 90 % of that."""
    sizes = sizes or Sizes()
    deck = (header(corner, vdd) + branch_subcircuit(sizes)
            + START_UP.format(vdd=vdd, ramp=RAMP_NS, stop=STOP_NS, late=STOP_NS - 10))
    found = simulate(deck, folder, ["final_ua", "rise_ns"])
    return found["final_ua"][0], found["rise_ns"][0]


def characterise(corner, vdd, folder, sizes=None, vds=0.05):
    sizes = sizes or Sizes()
    unit = sizes.bias_stack
    deck = header(corner, vdd) + CHARACTERISE.format(model=STACK_MODEL, l=unit.l / 1000, w=unit.w / 1000,
                                                     vdd=vdd, vds=vds)
    found = simulate(deck, folder, ["linear_ua", "unit_vth"])
    current, threshold = found["linear_ua"][0], found["unit_vth"][0]
    overdrive = vdd - threshold
    if overdrive <= vds:
        raise SimulationError(f"the stack unit is not in its linear region at {vdd} V (Vth {threshold:.3f} V)")
    beta = current / (overdrive * vds - vds * vds / 2)
    return beta, threshold


def hand_current(beta, threshold, vdd, vbp, stack=topologies.BIAS_STACK):
    """Branch current in uA from the square law.

    The stack is one device of stack times the unit's length, with the unit's beta and threshold,
    and the mirror copies its current once more into the nMOS diode.
    """
    overdrive = vdd - threshold
    if overdrive <= 0:
        raise ValueError(f"the stack is off: overdrive {overdrive:.3f} V")
    drain = min(vbp, overdrive)
    reference = beta / stack * (overdrive * drain - drain * drain / 2)
    return 2 * reference


def job(arguments):
    name, corner, vdd = arguments
    folder = RUNS / f"{name}_{vdd}"
    point = operating_point(corner, vdd, folder / "op")
    final, rise = start_up(corner, vdd, folder / "start")
    return name, vdd, point, final, rise


def table(workers=None):
    found = corners()
    jobs = [(name, corner, vdd) for name, corner in found.items() for vdd in SUPPLIES]
    return parallel(job, jobs, workers)


def started(point, final):
    return abs(final - point["total_ua"]) <= SETTLED * point["total_ua"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.studies.bias")
    parser.parse_args(argv)
    command = "python3 -m phetile.studies.bias " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        rows = table()
        beta, threshold = characterise(corners()["tt"], 1.2, RUNS / "characterise")
    except SimulationError as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    print(f"# written by {command}")
    print("| corner | VDD (V) | current (uA) | static energy a 10 ns period (fJ) | vbp (V) | vbn (V) "
          "| after the ramp (uA) | last 90 % crossing (ns) | started |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = 0
    for name, vdd, point, final, rise in rows:
        ok = started(point, final)
        failed += not ok
        print(f"| {name} | {vdd} | {point['total_ua']:.3f} | {point['total_ua'] * vdd * 10:.1f} | {point['vbp']:.3f} "
              f"| {point['vbn']:.3f} | {final:.3f} | {rise:.1f} | {'yes' if ok else 'no'} |")
    tt = next(point for name, vdd, point, _, _ in rows if name == "tt" and vdd == 1.2)
    hand = hand_current(beta, threshold, 1.2, tt["vbp"])
    print()
    print(f"Hand calculation at tt, 1.2 V: beta {beta:.3f} uA/V2 and Vth {threshold:.3f} V of one stack unit "
          f"in its linear region, vbp {tt['vbp']:.3f} V, give {hand:.3f} uA against {tt['total_ua']:.3f} uA simulated.")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
