"""The offset sensitivity budget of the sizing study, run on the comparator's extracted netlist.

Magic names the extracted devices X0, X1 and so on, one a finger, so each is given back to the
schematic group whose kind, gate and channel nets it shares. A group's threshold shift is then
added to the kit's delvto of each of its extracted fingers, and its sensitivity and sigma follow
as on the schematic (sizing.budget).
"""

import argparse
import hashlib
import json
import math
import re
import sys
from pathlib import Path

from .. import ngspice, tech
from . import sizing, topologies

SIGNOFF = Path("build") / "signoff" / "double_tail_comparator"
RUNS = Path("build") / "extraction_budget"
OUT = RUNS / "budget.json"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SUPPLIES = (1.0, 1.2)
SHIFT = 0.01
SUPPLY_NETS = {"vdd", "vss"}
# the sum of a group's extracted w * l against the schematic's, in um2
AREA_TOLERANCE = 1e-6

DEVICE = re.compile(r"X(?P<name>\S+) (?P<drain>\S+) (?P<gate>\S+) (?P<source>\S+) (?P<body>\S+) "
                    r"sky130_fd_pr__(?P<kind>\S+)(?P<parameters>(?: \w+=\S+)*)")
PARAMETER = re.compile(r"(\w+)=(\S+)")


class BudgetError(RuntimeError):
    pass


def devices(text):
    """The devices of the extracted subcircuit: name, kind, nets, and w and l in um."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(("X", "x")):
            continue
        match = DEVICE.fullmatch(line.strip())
        if not match:
            raise BudgetError(f"line {number}: not a device line 'X D G S B sky130_fd_pr__KIND w=.. l=..': {line}")
        values = {key.lower(): value for key, value in PARAMETER.findall(match["parameters"])}
        try:
            w, l = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise BudgetError(f"line {number}: a device without a numeric w and l: {line}") from None
        try:
            tech.device(match["kind"])
        except tech.TechError as error:
            raise BudgetError(f"line {number}: {error}") from None
        found.append({"name": match["name"], "kind": match["kind"], "drain": match["drain"],
                      "gate": match["gate"], "source": match["source"], "w": w, "l": l})
    if not found:
        raise BudgetError("the netlist holds no device line")
    return found


def signature(kind, drain, gate, source):
    """What a device is by its connections: source and drain swap freely in an extraction."""
    return kind, gate, frozenset((drain, source))


def assign(extracted, cell):
    """Each schematic group's extracted fingers: {group: [name, ...]}.

    A dummy is a device whose four nets are supplies. Every other extracted device must match
    exactly one group, and each group's fingers must hold the schematic's gate area.
    """
    owners, areas = {}, {}
    for device in cell.devices:
        if device.name.startswith("D"):
            continue
        group = sizing.group_of(device.name)
        key = signature(device.kind, device.drain, device.gate, device.source)
        if owners.setdefault(key, group) != group:
            raise BudgetError(f"groups {owners[key]} and {group} have the same kind and nets, so an extracted "
                              f"device cannot be given to one of them")
        areas[group] = areas.get(group, 0.0) + device.w * device.l * 1e-6
    members = {group: [] for group in areas}
    drawn = {group: 0.0 for group in areas}
    for device in extracted:
        nets = {device["drain"], device["gate"], device["source"]}
        if nets <= SUPPLY_NETS:
            continue
        key = signature(device["kind"], device["drain"], device["gate"], device["source"])
        if key not in owners:
            raise BudgetError(f"extracted device X{device['name']} ({device['kind']}, gate {device['gate']}, "
                              f"channel {device['drain']} and {device['source']}) is no device of the schematic")
        members[owners[key]].append(device["name"])
        drawn[owners[key]] += device["w"] * device["l"]
    for group, names in members.items():
        if not names:
            raise BudgetError(f"group {group} of the schematic has no device in the extraction")
        if abs(drawn[group] - areas[group]) > AREA_TOLERANCE:
            raise BudgetError(f"group {group}: the extraction draws {drawn[group]:.4f} um2 of gate against the "
                              f"schematic's {areas[group]:.4f} um2")
    return members


def shift_lines(extracted, members, shifts):
    """Control lines that add each group's shift (V) to the kit's delvto of its extracted fingers."""
    kinds = {device["name"]: device["kind"] for device in extracted}
    lines = []
    for group, shift in shifts.items():
        if not members.get(group):
            raise BudgetError(f"no extracted device stands for group {group}")
        lines += [sizing.shift_line(name, kinds[name], shift) for name in members[group]]
    return "".join(lines)


def subcircuit(text):
    """The extracted netlist without its include lines, which the deck's header replaces."""
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")) + "\n"


def offset(text, extracted, members, corner, vdd, folder, shifts, bracket=0.05, steps=16):
    """Input offset in mV of the extracted netlist with the shifts applied, from the study's bisection."""
    lines = shift_lines(extracted, members, shifts)
    value, _, ties = sizing.offset_search(subcircuit(text), lines, corner, vdd, folder, bracket=bracket, steps=steps)
    if ties:
        raise BudgetError(f"the offset search in {folder} ended undecided")
    return value


def sensitivity_job(arguments):
    text, extracted, members, name, vdd, key, group, shift = arguments
    folder = RUNS / f"{name}_vdd_{vdd:g}" / key
    corner = ngspice.corners()[name]
    plus = offset(text, extracted, members, corner, vdd, folder / "plus", {group: shift})
    minus = offset(text, extracted, members, corner, vdd, folder / "minus", {group: -shift})
    return name, vdd, key, (plus - minus) / (2 * shift * 1000)


def run(netlist, corners=CORNERS, supplies=SUPPLIES, workers=None, candidate=None):
    """The budget at every corner and supply: {'CORNER_vdd_V': {'total_mv', 'rows'}} and the netlist's hash."""
    candidate = candidate or sizing.CANDIDATES[sizing.CHOSEN]
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {netlist}: {error.strerror or error}") from None
    extracted = devices(text)
    members = assign(extracted, topologies.schematic(candidate.sizes, candidate.topology))
    _, pairs = sizing.matched_groups(candidate)
    jobs = [(text, extracted, members, name, vdd, key, group_members[0], SHIFT)
            for name in corners for vdd in supplies for key, group_members in pairs.items()]
    results = ngspice.parallel(sensitivity_job, jobs, workers)
    found = {}
    for name in corners:
        for vdd in supplies:
            sensitivities = {key: value for corner, supply, key, value in results if (corner, supply) == (name, vdd)}
            rows, total = sizing.budget(candidate, sensitivities)
            found[f"{name}_vdd_{vdd:g}"] = {"total_mv": total, "rows": rows}
    return {"netlist": str(netlist), "sha256": digest(text), "members": members, "budgets": found}


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def load(path, netlist):
    """A saved budget, which must have been run on the netlist as it now stands."""
    try:
        saved = json.loads(Path(path).read_text())
        text = Path(netlist).read_text()
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read the budget {path} or its netlist {netlist}: {error}") from None
    if not isinstance(saved, dict) or not isinstance(saved.get("budgets"), dict) or "sha256" not in saved:
        raise BudgetError(f"{path} is not a budget written by this study")
    if saved["sha256"] != digest(text):
        raise BudgetError(f"{path} was run on another extraction than {netlist}: run make extraction-budget again")
    for key, entry in saved["budgets"].items():
        total = entry.get("total_mv") if isinstance(entry, dict) else None
        if not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
            raise BudgetError(f"{path}: {key} holds no positive total_mv")
    return saved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.studies.extraction_budget")
    parser.add_argument("--netlist", default=str(SIGNOFF / "netlists" / "double_tail_comparator.spice"))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    try:
        found = run(args.netlist, workers=args.workers)
    except (BudgetError, ngspice.SimulationError) as error:
        print(f"extraction_budget: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(found, indent=1, sort_keys=True) + "\n")
    for key, entry in found["budgets"].items():
        print(f"{key}: expected sigma {entry['total_mv']:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
