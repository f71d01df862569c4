"""Off current at ff_hot against on current at ss_cold, by channel length and stacking."""

import argparse
import sys
from pathlib import Path

from .. import tech
from ..ngspice import SimulationError, corners, header, parallel, simulate

RUNS = Path("build") / "leakage"
LENGTHS = (0.35, 0.5, 0.7, 1.0)
STACKS = (1, 2)
OFF = ("ff_hot", 1.2)
ON = ("ss_cold", 1.08)

# a device that sits off with vdd across it for a whole half period of the 100 MHz clock
PHASE_NS = 5.0

PROBE = """
{devices}
vdd vdd 0 {vdd}
vgate gate 0 {gate}
vdrain drain 0 {drain}
.control
op
let current_ua_per_um = abs(i(vdrain)) / {w} * 1e6
print current_ua_per_um
.endc
.end
"""


def probe(kind, l, stack, state, vdd, w=1.0):
    """A stack of units with one gate, the far drain at the opposite rail to the source."""
    model = tech.device(kind)["model"]
    nmos = kind.startswith("nfet")
    source, body = ("0", "0") if nmos else ("vdd", "vdd")
    # an nMOS is on with its gate high, a pMOS with its gate low
    gate_high = (state == "on") == nmos
    gate, drain = (vdd if gate_high else 0.0), (vdd if nmos else 0.0)
    lines = []
    node = source
    for index in range(1, stack + 1):
        upper = "drain" if index == stack else f"stack{index}"
        lines.append(f"x{index} {upper} gate {node} {body} {model} l={l} w={w} nf=1")
        node = upper
    return PROBE.format(devices="\n".join(lines), vdd=vdd, gate=gate, drain=drain, w=w)


def job(arguments):
    kind, l, stack, state = arguments
    name, vdd = OFF if state == "off" else ON
    folder = RUNS / f"{kind}_{l}_{stack}_{state}"
    deck = header(corners()[name], vdd) + probe(kind, l, stack, state, vdd)
    return arguments, simulate(deck, folder, ["current_ua_per_um"])["current_ua_per_um"][0]


def table(kinds=("pfet_01v8_lvt", "nfet_01v8_lvt"), lengths=LENGTHS, stacks=STACKS, workers=None):
    jobs = [(kind, l, stack, state) for kind in kinds for l in lengths for stack in stacks for state in ("off", "on")]
    found = dict(parallel(job, jobs, workers))
    rows = []
    for kind in kinds:
        for stack in stacks:
            for l in lengths:
                off, on = found[(kind, l, stack, "off")], found[(kind, l, stack, "on")]
                rows.append({"kind": kind, "l": l, "stack": stack, "off_na": off * 1000, "on_ua": on,
                             "speed": on / (l * stack), "phase_fj": off * 1e-6 * OFF[1] * PHASE_NS * 1e-9 * 1e15})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.studies.leakage")
    parser.parse_args(argv)
    command = "python3 -m phetile.studies.leakage " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        rows = table()
    except SimulationError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print(f"# written by {command}")
    print(f"| device | L (um) | units in series | off at {OFF[0]}, {OFF[1]} V (nA/um) | on at {ON[0]}, {ON[1]} V (uA/um) "
          f"| on over gate length (uA/um2) | leakage a {PHASE_NS:g} ns phase (fJ/um) |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['kind']} | {row['l']} | {row['stack']} | {row['off_na']:.3g} | {row['on_ua']:.3g} "
              f"| {row['speed']:.3g} | {row['phase_fj']:.3g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
