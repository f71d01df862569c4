"""Sizing study of the double-tail comparator on its schematic."""

import argparse
import functools
import math
import random
import statistics
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import noise as noise_bench
from .. import tech
from ..wiring import COMPACT_WIRING
from ..cells.double_tail_comparator import DRAWN as DRAWN_SIZES, Sizes, Unit
from ..ngspice import SimulationError, bench_body, coefficients, corners, header, parallel, simulate
from . import topologies

RUNS = Path("build") / "sizing"

# wiring added to the schematic, in fF; dip and din take the extraction of the drawn input pair
WIRING = {"dip": 6.35, "din": 6.35, "latp": 2.0, "latn": 2.0}
FLOOR_WIRING = {"dip": 2.0, "din": 2.0, "latp": 2.0, "latn": 2.0}
# what a compact layout must reach, and what the first layout carries (runs/comparator_layout.md), in fF to vss
LAYOUT_WIRING = {"dip": 11.521, "din": 11.617, "latp": 6.898, "latn": 6.862, "senp": 4.411, "senn": 4.423,
                 "outp": 2.552, "outn": 2.552, "tail": 14.238, "tail2": 1.634, "clkb": 3.994, "clkd": 10.255}

BRANCHES = ("clock", "first", "second", "output", "bias")
# the supply branches and the charge that the clk pin draws on its rising edge
ENERGY_PARTS = BRANCHES + ("pin",)

TAIL_FAULT = Unit(420, 350, 1)


# an alias rather than a subclass, so that catching StudyError also catches a failed run
StudyError = SimulationError


@dataclass(frozen=True)
class Candidate:
    name: str
    topology: str
    sizes: Sizes
    wiring: dict = field(default_factory=lambda: dict(WIRING))

    def with_sizes(self, name, **texts):
        return replace(self, name=name, sizes=self.sizes.changed(**texts))


# netlists

def branch(name):
    if name.startswith("CK"):
        return "clock"
    if name[0] == "Y":
        return "bias"
    if name[0] in "ABD" or name in ("T1", "T1L", "RP", "RN", "WP", "WN", "CP", "CN"):
        return "first"
    if name[0] in "SOK":
        return "output"
    return "second"


QUIET = "mult=1e12"


def netlist(candidate, sizes=None, split=False, matched=None):
    """The candidate's subcircuit with its wiring, and optionally split supplies.

    With matched, only those groups draw mismatch. The kit divides its mismatch by sqrt(mult)
    and uses mult nowhere else, so a huge mult silences a device.
    """
    cell = topologies.schematic(sizes or candidate.sizes, candidate.topology)
    # a topology without a net, such as clkd when the first stage runs from clk, carries no wiring there
    nets = {getattr(device, role) for device in cell.devices for role in ("drain", "gate", "source")}
    lines = []
    for line in cell.spice("the sizing study").splitlines():
        if line.startswith("X"):
            words = line.split()
            name = words[0][1:]
            group = group_of(name)
            if matched is not None and group not in matched:
                words.append(QUIET)
            if split:
                words[1:5] = [f"vdd_{branch(name)}" if net == "vdd" else net for net in words[1:5]]
            line = " ".join(words)
        if line.startswith(".ends"):
            if split:
                lines += [f"vsupply_{part} vdd vdd_{part} 0" for part in BRANCHES]
            lines += [f"cwire_{net} {net} vss {value:g}f" for net, value in candidate.wiring.items() if net in nets]
        lines.append(line)
    return "\n".join(lines) + "\n"


# benches

SPLIT_MEASURES = """.control
{lines}.endc
"""


# the decision deck's timing, and the same with a 20 ns evaluation, so a slow decision still has a figure
DECISION_TIMING = ["pulse(0 {vdd} 2n 50p 50p 4.95n 10n)", "9n {vlose} 9.1n {vwin}", "9n {vwin} 9.1n {vlose}",
                   "tran 5p 17.5n"]
LONG_TIMING = ["pulse(0 {vdd} 2n 50p 50p 19.95n 40n)", "39n {vlose} 39.1n {vwin}", "39n {vwin} 39.1n {vlose}",
               "tran 5p 62.5n"]


def stretched(body):
    for short, long in zip(DECISION_TIMING, LONG_TIMING):
        if body.count(short) != 1:
            raise StudyError(f"the decision deck no longer holds '{short}' once")
        body = body.replace(short, long)
    return body


def decision(candidate, corner, vdd, folder, vd=1e-3, sizes=None, long=False):
    body = bench_body("decision").replace(".param vd = 1m", f".param vd = {vd:g}")
    deck = header(corner, vdd) + netlist(candidate, sizes=sizes) + (stretched(body) if long else body)
    return simulate(deck, folder, ["time_ns"])["time_ns"]


# a decision of 20 mV with a long evaluation, so every candidate decides, then the 5 ns reset of the 100 MHz clock
def frame(high, period, plus, minus):
    """The comparator, its supply, a clock whose first edge is at 2 ns, the inputs and the 5 fF loads."""
    return (f"xdut clk inp inn outp outn vdd 0 double_tail_comparator\nvdd vdd 0 {{vdd}}\n"
            f"vclk clk 0 pulse(0 {{vdd}} 2n 50p 50p {high} {period})\nvinp inp 0 {plus}\nvinn inn 0 {minus}\n"
            "cloadp outp 0 5f\ncloadn outn 0 5f\n")


RESET_CHECK = "\n.param side = 1\n" + frame("19.95n", "25n", "dc {vdd / 2 + side * 10m}", "dc {vdd / 2 - side * 10m}") + """
.control
let failures = 0
foreach sign 1 -1
  alterparam side = $sign
  reset
  tran 5p 27n
  let half = v(vdd)[0] / 2
  if $sign gt 0
    let winner = v(outp)
  else
    let winner = v(outn)
  end
  meas tran winner_peak max winner from = 2n to = 22n
  if winner_peak lt half
    echo "reset: no decision to reset from for sign $sign"
    let failures = failures + 1
  else
    meas tran left_p find v(outp) at = 26.95n
    meas tran left_n find v(outn) at = 26.95n
    let reset_v = max(left_p, left_n)
    print reset_v
  end
end
if failures gt 0
  quit 1
end
.endc
.end
"""


# one decision of 1 mV at the decision supply, and the drains 50 ps before the clock falls
DRAIN_CHECK = "\n" + frame("4.95n", "10n", "dc {vdd / 2 + 0.5m}", "dc {vdd / 2 - 0.5m}") + """
.control
tran 5p 7.1n
meas tran dip_end find v(xdut.dip) at = 7n
meas tran din_end find v(xdut.din) at = 7n
.endc
.end
"""


def drain_levels(candidate, corner, vdd, folder):
    """The losing and the winning drain at the end of evaluation after a 1 mV decision (dip wins)."""
    deck = header(corner, vdd) + netlist(candidate) + DRAIN_CHECK
    found = simulate(deck, folder, ["dip_end", "din_end"])
    return found["din_end"][0], found["dip_end"][0]


def reset_level(candidate, corner, vdd, folder):
    """The higher output 50 ps before the next clock edge, after a decision of either sign; low is below VDD/2."""
    deck = header(corner, vdd) + netlist(candidate) + RESET_CHECK
    return simulate(deck, folder, ["reset_v"])["reset_v"]


def energy(candidate, corner, folder, vdd=1.2):
    measures = "".join(f"meas tran charge_{part} integ i(v.xdut.vsupply_{part}) from = 12n to = 22n\n"
                       for part in BRANCHES)
    body = bench_body("energy").replace(".end\n", SPLIT_MEASURES.format(lines=measures) + ".end\n")
    deck = header(corner, vdd) + netlist(candidate, split=True) + body
    found = simulate(deck, folder, ["per_comparison_fj", "clock_charge"] + [f"charge_{part}" for part in BRANCHES])
    parts = {part: found[f"charge_{part}"][0] * vdd * 1e15 for part in BRANCHES}
    parts["pin"] = -found["clock_charge"][0] * vdd * 1e15
    return found["per_comparison_fj"][0], parts


OFFSET_SEARCH = """
xdut clk inp inn outp outn vdd 0 double_tail_comparator
vdd vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 1n 50p 50p 19.95n 40n)
vinp inp 0 dc {{vdd / 2}}
vinn inn 0 dc {{vdd / 2}}
cloadp outp 0 5f
cloadn outn 0 5f

.control
{shifts}let half = {vdd} / 2
let low = -{bracket}
let high = {bracket}
let step = 0
let ties = 0
let wrong = 0
while step lt {steps}
  if step eq 0
    let input = high
  else
    if step eq 1
      let input = low
    else
      let input = (low + high) / 2
    end
  end
  let plus = half + input / 2
  let minus = half - input / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 20p 21n
  meas tran p find v(outp) at = 20.9n
  meas tran n find v(outn) at = 20.9n
  let positive = (p gt half) and (n lt half)
  let negative = (n gt half) and (p lt half)
  if step eq 0
    if positive eq 0
      let wrong = 1
    end
  else
    if step eq 1
      if negative eq 0
        let wrong = 1
      end
    else
      if positive
        let high = input
      else
        if negative
          let low = input
        else
          let ties = ties + 1
          break
        end
      end
    end
  end
  let step = step + 1
end
if wrong
  echo "offset search: a bracket end was decided wrongly or not at all"
  quit 1
end
let input_mv = (low + high) / 2 * 1000
let bracket_mv = (high - low) * 1000
print input_mv
print bracket_mv
print ties
.endc
.end
"""


def threshold_shifts(candidate, shifts):
    """Control lines that add shifts (V) to the kit's own delvto of every device of a group.

    The kit draws its mismatch as a delvto term, so a shift there is what a mismatch sample moves.
    """
    cell = topologies.schematic(candidate.sizes, candidate.topology)
    lines = []
    for group, shift in shifts.items():
        members = [device for device in cell.devices if group_of(device.name) == group]
        if not members:
            raise StudyError(f"no device {group} in {candidate.name}")
        lines += [shift_line(device.name, device.kind, shift) for device in members]
    return "".join(lines)


def shift_line(name, kind, shift):
    """Control lines that add shift (V) to the delvto of the dut's device instance Xname."""
    parameter = f"@m.xdut.x{name.lower()}.m{tech.device(kind)['model']}[delvto]"
    return f"let shifted = {parameter} + ({shift:g})\nalter {parameter} = $&shifted\n"


def offset_search(subcircuit, shifts, corner, vdd, folder, seed=None, bracket=0.2, steps=14):
    """Input offset in mV, bracket and ties of the bisection on a subcircuit, with shift lines applied."""
    deck = header(corner, vdd, seed) + subcircuit + OFFSET_SEARCH.format(vdd=vdd, bracket=bracket, steps=steps,
                                                                         shifts=shifts)
    found = simulate(deck, folder, ["input_mv", "bracket_mv", "ties"])
    return found["input_mv"][0], found["bracket_mv"][0], int(found["ties"][0])


def offset(candidate, corner, vdd, folder, seed=None, shifts=None, bracket=0.2, steps=14, matched=None):
    """Input offset in mV from a bisection, one ngspice run; seed draws the kit's mismatch."""
    return offset_search(netlist(candidate, matched=matched), threshold_shifts(candidate, shifts or {}), corner, vdd,
                  folder, seed, bracket, steps)


# offset budget

MIRROR = {}
for left, right in (("dip", "din"), ("inp", "inn"), ("latp", "latn"), ("outp", "outn"),
                    ("senp", "senn"), ("supp", "supn"), ("prep", "pren"), ("tailp", "tailn")):
    MIRROR[left], MIRROR[right] = right, left


def group_of(name):
    return name.rstrip("0123456789") if name[0] in "AB" else name


def matched_groups(candidate):
    """Device groups of the schematic, with each group paired to its mirror image by its nets.

    A group is a pair group of the input array (A, B) or one named device; dummies are left out.
    """
    cell = topologies.schematic(candidate.sizes, candidate.topology)
    groups, shapes = {}, {}
    for device in cell.devices:
        if device.name.startswith("D"):
            continue
        group = group_of(device.name)
        entry = groups.setdefault(group, {"kind": device.kind, "area": 0.0, "units": 0})
        entry["area"] += device.w * device.l * 1e-6
        entry["units"] += 1
        shapes[group] = (device.kind, device.w, device.l, device.nf, device.drain, device.gate, device.source)
    images = {}
    for group, shape in shapes.items():
        mirrored = shape[:4] + tuple(MIRROR.get(net, net) for net in shape[4:])
        matches = [other for other, candidate_shape in shapes.items() if candidate_shape == mirrored]
        images[group] = matches[0] if matches else group
    pairs = {}
    for group in sorted(groups):
        key = min(group, images[group])
        members = pairs.setdefault(key, [])
        if group not in members:
            members.append(group)
    return groups, pairs


def sensitivity_jobs(candidate, corner, vdd, shift=0.01):
    groups, pairs = matched_groups(candidate)
    return [(candidate, corner, vdd, key, members[0], shift) for key, members in pairs.items()]


def sensitivity_job(arguments):
    candidate, corner, vdd, key, group, shift = arguments
    folder = RUNS / candidate.name / f"sensitivity_{corner['process']}_{corner['temp']:g}_{vdd}_{key}"
    plus, _, _ = offset(candidate, corner, vdd, folder / "plus", shifts={group: shift}, bracket=0.05, steps=16)
    minus, _, _ = offset(candidate, corner, vdd, folder / "minus", shifts={group: -shift}, bracket=0.05, steps=16)
    return key, group, (plus - minus) / (2 * shift * 1000)


def budget(candidate, sensitivities):
    """Offset sigma in mV of each group and in all, from the kit's coefficients."""
    groups, pairs = matched_groups(candidate)
    kit = coefficients()
    rows = {}
    for key, members in pairs.items():
        entry = groups[members[0]]
        sigma_device = kit[entry["kind"]] / math.sqrt(entry["area"]) * 1000
        factor = math.sqrt(2) if len(members) == 2 else 1.0
        rows[key] = {"members": members, "kind": entry["kind"], "area_um2": entry["area"],
                     "sensitivity": sensitivities[key],
                     "sigma_mv": abs(sensitivities[key]) * factor * sigma_device}
    total = math.sqrt(sum(row["sigma_mv"] ** 2 for row in rows.values()))
    return rows, total


def offset_budget(candidate, corner, vdd, workers=None):
    results = parallel(sensitivity_job, sensitivity_jobs(candidate, corner, vdd), workers)
    return budget(candidate, {key: value for key, _, value in results})


def montecarlo_job(arguments):
    candidate, corner, vdd, seed, matched = arguments
    part = "all" if matched is None else "_".join(sorted(matched))
    folder = RUNS / candidate.name / f"montecarlo_{corner['process']}_{corner['temp']:g}_{vdd}_{part}" / f"seed_{seed}"
    return offset(candidate, corner, vdd, folder, seed=seed, matched=matched)


RESOLVED_MV = 1.0


def montecarlo(candidate, corner, vdd, samples=40, first_seed=1, workers=None, matched=None):
    """Offset statistics of a run of samples.

    A sample whose search ended undecided with its bracket wider than RESOLVED_MV has no offset
    (a comparator that never decides would read zero), so it is counted and left out.
    """
    jobs = [(candidate, corner, vdd, seed, matched) for seed in range(first_seed, first_seed + samples)]
    results = parallel(montecarlo_job, jobs, workers)
    values = [value for value, bracket, _ in results if bracket <= RESOLVED_MV]
    found = {"values": values, "unresolved": samples - len(values),
             "ties": sum(ties for _, _, ties in results), "mean_mv": None, "sigma_mv": None}
    if len(values) >= 2:
        found["mean_mv"] = statistics.fmean(values)
        found["sigma_mv"] = statistics.stdev(values)
    return found


# judging a candidate

DECISION_VDD = 1.08
YIELD_VDD = 1.0


def corner_job(arguments):
    candidate, name, corner, what = arguments
    folder = RUNS / candidate.name / f"{what}_{name}"
    try:
        if what == "decision":
            return name, what, max(decision(candidate, corner, DECISION_VDD, folder))
        if what == "yield":
            return name, what, max(decision(candidate, corner, YIELD_VDD, folder, vd=20e-3, long=True))
        if what == "reset_level":
            return name, what, max(reset_level(candidate, corner, YIELD_VDD, folder))
        if what == "tail_fault":
            sizes = replace(candidate.sizes, tail=TAIL_FAULT)
            return name, what, max(decision(candidate, corner, DECISION_VDD, folder, sizes=sizes))
        if what == "noise":
            return name, what, noise_figure(candidate, corner, NOISE_VDD, folder)
        if what == "noise_low":
            return name, what, noise_figure(candidate, corner, YIELD_VDD, folder)
        if what == "drains":
            return name, what, drain_levels(candidate, corner, DECISION_VDD, folder)
        total, parts = energy(candidate, corner, folder)
        return name, what, (total, parts)
    except StudyError as error:
        return name, what, error


NOISE_VDD = 1.2
NOISE_CORNER = "tt"


def noise_figure(candidate, corner, vdd, folder):
    """The noise bench's input-referred figure in mV, on the candidate's netlist with its wiring."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header(corner, vdd))
    try:
        return noise_bench.measure(netlist(candidate), str(path.resolve()), folder, vdd, corner["temp"]).input_v * 1e3
    except noise_bench.NoiseError as error:
        raise StudyError(f"noise: {error}") from None


def judge(candidates, kinds=("decision", "energy", "yield"), workers=None):
    table = corners()
    jobs = []
    for candidate in candidates:
        for name, corner in table.items():
            for what in kinds:
                if what == "yield" and corner["process"] != "ss":
                    continue
                if what == "noise" and name != NOISE_CORNER:
                    continue
                jobs.append((candidate, name, corner, what))
    results = parallel(corner_job, jobs, workers)
    found = {}
    for (candidate, *_), (name, what, value) in zip(jobs, results):
        found.setdefault(candidate.name, {}).setdefault(what, {})[name] = value
    return found


# search

def pair_sigma(candidate):
    """Pelgrom sigma in mV of the input pair alone, for a first screen."""
    groups, _ = matched_groups(candidate)
    entry = groups["A"]
    return math.sqrt(2) * coefficients()[entry["kind"]] / math.sqrt(entry["area"]) * 1000


def screen_job(arguments):
    candidate, table, decision_corners = arguments
    folder = RUNS / "search" / candidate.name
    try:
        slow = max(max(decision(candidate, table[name], DECISION_VDD, folder / f"decision_{name}"))
                   for name in decision_corners)
        spent, parts = energy(candidate, table["ff_hot"], folder / "energy")
    except StudyError as error:
        return candidate, None, None, str(error)
    return candidate, slow, spent, parts


def screen(candidates, workers=None, decision_corners=("ss_cold",)):
    """The slowest decision over some corners, and the energy at ff_hot, where it is highest."""
    table = corners()
    return parallel(screen_job, [(candidate, table, decision_corners) for candidate in candidates], workers)


def draw(base, levers, generator, name):
    """A candidate with every lever drawn from its list of sizes."""
    choice = {lever: generator.choice(options) for lever, options in levers.items()}
    return base.with_sizes(name, **choice)


def search(base, levers, count, seed, workers=None, decision_corners=("ss_cold",)):
    generator = random.Random(seed)
    candidates = [draw(base, levers, generator, f"{base.name}_s{seed}_{index}") for index in range(count)]
    return screen(candidates, workers, decision_corners)


LEAN = dict(reset="0.42/0.5", clock_p="0.84/0.5", driver_n="0.42/0.35", driver_p="1/0.35", tail="1/0.35",
            latch_tail="1/0.35", trigger="0.84/0.35", latch_p="0.84/0.5", latch_n="0.42/0.35", release="0.42/0.35",
            sense_n="0.42/0.35", sense_p="0.84/0.5", output_n="0.42/0.35", output_p="0.84/0.5")

LEVERS = {
    "release_late": {
        "pair": ["1.5/0.6x2", "2/0.6x2", "1.5/0.8x2", "2/0.8x2"],
        "tail": ["1/0.35", "2/0.35", "4/0.35x2"],
        "reset": ["0.42/0.35", "0.42/0.5"],
        "latch_tail": ["0.42/0.35", "1/0.35", "2/0.35x2"],
        "latch_p": ["0.84/0.35", "2/0.35x2", "1.5/0.5"],
        "latch_n": ["0.42/0.35", "0.84/0.35"],
        "release": ["0.42/0.35", "0.42/0.5"],
        "clock_n": ["0.42/0.35", "0.42/0.5", "0.42/1"],
        "clock_p": ["0.84/0.5", "0.84/0.35", "0.42/0.5"],
        "driver_p": ["1/0.35", "2/0.35x2"],
        "sense_p": ["0.84/0.5", "1.26/0.35", "0.84/0.35"],
        "output_p": ["0.84/0.5", "0.84/0.35"],
    },
    "release": {
        "pair": ["1.5/0.6x2", "2/0.6x2", "3/0.6x2", "1.5/1x2", "3/0.5x2"],
        "tail": ["1/0.35", "2/0.35", "4/0.35x2"],
        "reset": ["0.42/0.35", "0.42/0.5", "0.84/0.5"],
        "latch_tail": ["0.42/0.35", "1/0.35", "2/0.35x2", "1/0.5"],
        "latch_p": ["0.84/0.35", "0.84/0.5", "2/0.35x2", "1.5/0.5"],
        "latch_n": ["0.42/0.35", "0.84/0.35"],
        "release": ["0.42/0.35", "0.84/0.35", "0.42/0.5"],
        "clock_p": ["0.84/0.5", "0.84/0.35"],
        "driver_p": ["1/0.35", "2/0.35x2", "1/0.5"],
        "sense_p": ["0.84/0.5", "1.26/0.35", "0.84/0.35"],
        "output_p": ["0.84/0.5", "0.84/0.35"],
    },
    "pmos_release": {
        "pair": ["1.5/0.6x2", "2/0.6x2", "3/0.6x2", "1.5/1x2", "3/0.5x2"],
        "tail": ["1/0.35", "2/0.35", "4/0.35x2"],
        "reset": ["0.42/0.35", "0.42/0.5", "0.84/0.5"],
        "trigger": ["0.42/0.35", "0.84/0.35", "1.5/0.35", "0.84/0.5"],
        "latch_p": ["0.42/0.35", "0.84/0.35", "0.84/0.5", "1.5/0.5"],
        "latch_n": ["0.42/0.35", "0.84/0.35"],
        "release": ["0.42/0.35", "0.42/0.5", "0.84/0.35"],
        "clock_p": ["0.84/0.5", "0.84/0.35"],
        "driver_p": ["1/0.35", "2/0.35x2", "1/0.5"],
        "sense_p": ["0.84/0.5", "1.26/0.35", "0.84/0.35"],
        "output_p": ["0.84/0.5", "0.84/0.35"],
    },
    "pmos_first": {
        "pair": ["3/0.35x2", "6/0.35x4", "4/0.35x2", "6/0.5x4", "4.5/0.35x3"],
        "tail": ["4/0.35x2", "8/0.35x4", "4/0.5x2"],
        "reset": ["0.42/0.35", "0.84/0.35"],
        "trigger": ["0.84/0.35", "1.5/0.35", "3/0.35x2"],
        "latch_n": ["0.42/0.35", "0.84/0.35", "1.5/0.35"],
        "latch_p": ["0.42/0.35", "0.42/0.5", "0.84/0.5"],
        "release": ["0.42/0.35", "0.42/0.5"],
        "clock_p": ["0.42/0.35", "0.84/0.35"],
        "driver_n": ["0.42/0.35", "0.84/0.35", "1/0.35"],
        "driver_p": ["2/0.5x2", "2/0.35x2", "1/0.35"],
        "output_n": ["0.42/0.35", "0.84/0.35"],
        "output_p": ["0.42/0.35", "0.84/0.35"],
    },
}


# the cell's pair and trigger before the second attempt; LEAN and START set every other role of the first attempt
# the first and second attempts started from the sizes that the layout draws
FIRST_BASE = DRAWN_SIZES.changed(pair="1.5/0.6x2", trigger="1/0.35")


def lean(topology):
    return Candidate(f"lean_{topology}", topology, FIRST_BASE.changed(**LEAN))


def score(slow, spent):
    """The larger of the two screened figures over its limit; a failed run scores worst."""
    if slow is None or spent is None:
        return math.inf
    return max(slow / 3.0, spent / 150.0)


# named candidates of the report

# the architecture's start point, pair 6/0.6 a side
START = Candidate("start", "release", FIRST_BASE.changed(
    tail="4/0.35x2", reset="1/0.35", latch_tail="2/0.35x2", latch_p="2/0.35x2", latch_n="1/0.35", release="1/0.35",
    clock_n="0.42/0.35", clock_p="0.84/0.35", driver_n="1/0.35", driver_p="2/0.35x2", sense_n="0.42/0.35",
    sense_p="1.26/0.35", output_n="0.42/0.35", output_p="0.84/0.35"))


def _candidates():
    release = lean("release")
    found = [
        START,
        replace(release, name="lean"),
        release.with_sizes("fast", pair="3/0.6x2", tail="2/0.35", reset="0.84/0.5", latch_tail="1/0.35",
                           latch_p="2/0.35x2", latch_n="0.84/0.35", release="0.42/0.5", clock_p="0.84/0.35",
                           driver_p="1/0.35", sense_p="0.84/0.5", output_p="0.84/0.5"),
        release.with_sizes("frugal", pair="1.5/0.6x2", tail="1/0.35", reset="0.42/0.5", latch_tail="0.42/0.35",
                           latch_p="2/0.35x2", latch_n="0.42/0.35", release="0.42/0.5", clock_p="0.84/0.5",
                           driver_p="1/0.35", sense_p="0.84/0.5", output_p="0.84/0.5"),
        release.with_sizes("balanced", pair="1.5/0.6x2", tail="2/0.35", reset="0.42/0.5", latch_tail="1/0.35",
                           latch_p="2/0.35x2", latch_n="0.42/0.35", release="0.42/0.5", clock_p="0.84/0.35",
                           driver_p="2/0.35x2", sense_p="0.84/0.35", output_p="0.84/0.5"),
        lean("release_late").with_sizes("late_tail", pair="1.5/0.8x2", tail="2/0.35", reset="0.42/0.35",
                                        latch_tail="2/0.35x2", latch_p="0.84/0.35", latch_n="0.42/0.35",
                                        release="0.42/0.35", clock_n="0.42/1", clock_p="0.42/0.5", driver_p="1/0.35",
                                        sense_p="0.84/0.5", output_p="0.84/0.5"),
        lean("pmos_release").with_sizes("pmos_trigger", pair="2/0.6x2", tail="4/0.35x2", reset="0.42/0.5",
                                        trigger="0.84/0.35", latch_p="0.84/0.35", latch_n="0.42/0.35",
                                        release="0.42/0.5", clock_p="0.84/0.35", driver_p="1/0.35",
                                        sense_p="0.84/0.35", output_p="0.84/0.5"),
        lean("pmos_first").with_sizes("pmos_pair", pair="3/0.35x2", tail="4/0.35x2", reset="0.42/0.35",
                                      trigger="1.5/0.35", latch_p="0.42/0.35", latch_n="0.42/0.35",
                                      release="0.42/0.5", clock_p="0.42/0.35", driver_n="0.84/0.35",
                                      driver_p="1/0.35", output_n="0.84/0.35", output_p="0.84/0.35"),
        lean("pmos_first").with_sizes("pmos_fast", pair="4/0.35x2", tail="8/0.35x4", reset="0.42/0.35",
                                      trigger="3/0.35x2", latch_n="0.42/0.35", latch_p="0.42/0.35",
                                      release="0.42/0.5", clock_p="0.84/0.35", driver_n="0.84/0.35",
                                      driver_p="2/0.35x2", output_n="0.84/0.35", output_p="0.84/0.35"),
    ]
    found.append(START.with_sizes("chosen", reset="0.42/0.5", clock_p="0.84/0.5", driver_n="0.42/0.35",
                                  driver_p="1/0.35", tail="2/0.35", output_p="0.84/0.5", latch_n="0.42/0.35",
                                  release="0.84/0.35"))
    balanced = next(candidate for candidate in found if candidate.name == "balanced")
    found.append(replace(balanced, name="balanced_2ff", wiring=dict(FLOOR_WIRING)))
    second = _second_attempt()
    found += second
    found += [replace(candidate, name=candidate.name + "_2ff", wiring=dict(FLOOR_WIRING)) for candidate in second]
    return {candidate.name: candidate for candidate in found}


def _second_attempt():
    # the architecture's best point after the first attempt, its latch as in START
    late = lean("release_late").with_sizes(
        "late_start", pair="3.5/0.35x2", tail="4/0.35x2", latch_tail="2/0.35x2", latch_p="2/0.35x2", latch_n="1/0.35",
        release="0.42/0.5", sense_p="0.84/0.5", output_p="0.84/0.5")
    short = dict(pair="2.5/0.35x2", tail="2/0.35", latch_tail="2/0.35x2", latch_p="1.5/0.35", latch_n="0.42/0.35",
                 release="0.42/0.35", driver_p="1.5/0.35", sense_p="0.42/0.5", output_p="0.84/0.5")
    balanced = lean("release").with_sizes("second_balanced", **dict(short, pair="4/0.35x2", latch_tail="1.5/0.35",
                                                                       release="0.6/0.35"))
    return [
        late,
        lean("release_late").with_sizes("late_lean", **dict(short, reset="0.42/0.35", clock_p="0.84/0.35")),
        lean("release").with_sizes("short_pair", **short),
        balanced,
        balanced.with_sizes("second_offset", latch_tail="2/0.35x2", latch_p="1/0.35", release="0.84/0.35"),
        balanced.with_sizes("second_leakage", driver_p="2/0.5x2", latch_tail="2/0.5x2"),
        replace(balanced, name="second_limited", topology="limited"),
        replace(balanced, name="second_limited_latch", topology="limited_latch"),
        replace(balanced, name="second_keeper", topology="keeper"),
        # the 0.42/0.5 reset switches leave the outputs high after 5 ns of reset at ss_hot and 1.0 V
        balanced.with_sizes("second_reset", reset="0.5/0.35"),
        balanced.with_sizes("second_reset_min", reset="0.42/0.35"),
        late.with_sizes("late_reset", reset="0.84/0.5"),
    ]


SECOND_ATTEMPT = [candidate.name for candidate in _second_attempt()]


CANDIDATES = _candidates()

# the point that the layout draws: the second attempt's choice with wider reset switches and a wider
# clkd pull-down, because on the extracted netlist the last decision's output was still high after
# the 5 ns reset at ss_hot (runs/comparator_layout.md)
DRAWN = CANDIDATES["second_reset_min"].with_sizes("drawn", reset="0.84/0.35", driver_n="0.84/0.35")
CANDIDATES[DRAWN.name] = DRAWN



def _third_attempt():
    drawn = replace(DRAWN, wiring=dict(COMPACT_WIRING))
    direct = replace(drawn, topology="direct")
    # a slower first clock inverter, lighter release devices and latch tail, and a stronger sense nMOS
    tuned = direct.with_sizes("third_direct_tuned", clock_p="0.42/0.5", release="0.42/0.35",
                              latch_tail="2/0.35", sense_n="0.84/0.35")
    return [
        replace(drawn, name="third_drawn"),
        replace(drawn, name="third_crossed", topology="crossed"),
        replace(direct, name="third_direct"),
        tuned,
        # release devices that hold the latch until dip and din have fallen about 0.3 V
        tuned.with_sizes("third_direct_release", release="1.2/0.35"),
        tuned.with_sizes("third_direct_latch", release="1.2/0.35", latch_p="2/0.35x2", latch_n="0.84/0.35"),
        # the published feedback between dip and din, and the latch's decision cutting the losing side
        replace(direct, name="third_feedback", topology="feedback"),
        replace(tuned.with_sizes("third_stopped", release="1.2/0.35"), topology="stopped"),
        replace(tuned.with_sizes("third_stopped_latch", release="1.2/0.35", latch_p="2/0.35x2", latch_n="0.84/0.35"),
                topology="stopped"),
        # after the review: release devices between the two widths, and reset switches that kick the drains less
        tuned.with_sizes("third_direct_mid", release="0.84/0.35", reset="0.42/0.35"),
        tuned.with_sizes("third_direct_mid_latch", release="0.84/0.35", reset="0.42/0.35", latch_p="2/0.35x2"),
    ]


for _candidate in _third_attempt():
    CANDIDATES[_candidate.name] = _candidate
    # the same point at the wiring of the first layout's extraction
    CANDIDATES[_candidate.name + "_layout"] = replace(_candidate, name=_candidate.name + "_layout",
                                                     wiring=dict(LAYOUT_WIRING))
THIRD_ATTEMPT = [candidate.name for candidate in _third_attempt()]

# the third attempt's point, with the smallest largest relative miss (runs/sizing.md), and its repair: wider
# reset switches carry the pair's channel charge after a full-scale input, a sense pMOS of 0.35 um clears the
# outputs in time at ss_cold and 1.0 V, and a wider latch nMOS wins back the decision time
RECOVERED = CANDIDATES["third_direct_mid"].with_sizes("third_direct_reset", reset="0.6/0.35", latch_n="0.55/0.35",
                                                      sense_p="0.42/0.35")
CANDIDATES[RECOVERED.name] = RECOVERED
# the default of Sizes, which the layout draws
CHOSEN = RECOVERED.name

# named sets of the report
# the third attempt's candidates before its review, and those that the review's findings added
AFTER_REVIEW = ["third_direct_mid", "third_direct_mid_latch"]
SETS = {"second": SECOND_ATTEMPT + [name + "_2ff" for name in SECOND_ATTEMPT], "layout": [DRAWN.name],
        "third": [name for name in THIRD_ATTEMPT if name not in AFTER_REVIEW], "third_review": AFTER_REVIEW,
        "third_layout": [name + "_layout" for name in THIRD_ATTEMPT], "recovery": [RECOVERED.name]}
SETS["first"] = [name for name in CANDIDATES if name not in sum((SETS[key] for key in SETS), [])]


def named(names):
    unknown = [name for name in names if name not in CANDIDATES]
    if unknown:
        raise StudyError(f"unknown candidate {', '.join(unknown)} (known: {', '.join(CANDIDATES)})")
    return [CANDIDATES[name] for name in names]


# report

# binding rows that the schematic study judges, and their limits
# the port table's low at the end of reset is judged with the rows, against VDD/2 at 1.0 V
ROW_LIMITS = {"decision": 3.0, "energy": 150.0, "yield": 5.0, "offset_sigma": 5.0, "offset_mean": 5.0,
              "reset_level": YIELD_VDD / 2}
NOISE_LIMIT = 1.0
# the third attempt's design targets, inside the limits
TARGETS = {"decision": 2.7, "energy": 135.0, "offset_sigma": 4.2, "noise": 0.8}
TARGET_LIMITS = {**ROW_LIMITS, "noise": NOISE_LIMIT, **TARGETS}


def figure(value):
    if isinstance(value, tuple):
        value = value[0]
    if isinstance(value, Exception) or value is None:
        return math.inf
    if not isinstance(value, (int, float)) or math.isnan(value):
        raise StudyError(f"'{value}' is not a figure")
    return float(value)


def relative_misses(figures, limits=ROW_LIMITS):
    """The worst figure of each binding row over its limit, and the largest of them.

    A failed run or a figure that is missing where it was run counts as infinite; a row with no
    runs at all is an error, so a candidate is never ranked on the rows it happened to pass.
    """
    misses = {}
    for row, limit in limits.items():
        values = figures.get(row)
        if not values:
            raise StudyError(f"no figures for the row {row}")
        values = list(values.values()) if isinstance(values, dict) else list(values)
        worst = max(abs(figure(value)) for value in values)
        misses[row] = worst / limit
    return misses, max(misses.values())


def cell(value, digits=2, both=False):
    if value is None:
        return "no value"
    if isinstance(value, Exception):
        return "fails"
    if isinstance(value, tuple):
        if both:
            return " / ".join(f"{part:.{digits}f}" for part in value)
        value = value[0]
    return f"{value:.{digits}f}"


def sizes_table(candidates):
    names = [item for item in Sizes().table()]
    lines = ["| device | " + " | ".join(c.name for c in candidates) + " |",
             "|---|" + "---|" * len(candidates)]
    for name in names:
        values = []
        for candidate in candidates:
            values.append(getattr(candidate.sizes, name).text() if role_used(name, candidate.topology) else "-")
        lines.append(f"| {name} | " + " | ".join(values) + " |")
    lines.append("| topology | " + " | ".join(c.topology for c in candidates) + " |")
    lines.append("| wiring on dip, din (fF) | " + " | ".join(f"{c.wiring['dip']:g}" for c in candidates) + " |")
    return "\n".join(lines)


@functools.cache
def role_used(name, topology):
    """Whether a role of Sizes sizes any device of the topology: a changed unit must change the netlist."""
    base = topologies.schematic(Sizes(), topology).devices
    probe = topologies.schematic(replace(Sizes(), **{name: Unit(4200, 3500)}), topology).devices
    return base != probe


def corner_table(found, candidates, what, title, digits=2, both=False):
    names = list(corners())
    present = [name for name in names if any(name in found[c.name].get(what, {}) for c in candidates)]
    lines = [f"| {title} | " + " | ".join(present) + " |", "|---|" + "---|" * len(present)]
    for candidate in candidates:
        values = found[candidate.name].get(what, {})
        lines.append(f"| {candidate.name} | " + " | ".join(cell(values.get(name), digits, both) for name in present) + " |")
    return "\n".join(lines)


# Monte Carlo corner and supply pairs of the report, and those of the third attempt, which holds every one
OFFSET_PAIRS = {"tt12": ("tt", 1.2), "tt10": ("tt", 1.0), "ss10": ("ss_cold", 1.0), "ff10": ("ff_hot", 1.0)}
EVERY_PAIR = {f"{corner}_{vdd:g}": (corner, vdd) for corner in ("tt", "ss_cold", "ss_hot", "ff_hot") for vdd in (1.2, 1.0)}
# the worst corner of the 500-sample run, where the third attempt's budget is taken too
WORST_OFFSET = ("ss_hot", 1.0)


def report(names, samples=40, out=None, workers=None, command="", offset_names=None, every=False, noise_low=False):
    candidates = named(names)
    offset_candidates = candidates if offset_names is None else named(offset_names)
    kinds = ("decision", "energy", "yield", "tail_fault", "reset_level") + (("noise", "drains") if every else ()) \
        + (("noise_low",) if noise_low else ())
    limits = dict(ROW_LIMITS, noise=NOISE_LIMIT) if every else ROW_LIMITS
    found = judge(candidates, kinds=kinds, workers=workers)
    table = corners()
    parts = [f"<!-- written by {command}; edit the generator, not this file -->", "",
             "## Sizes (W/L in um, fingers after x)", "", sizes_table(candidates), "",
             "## Decision time (ns), 1 mV, 1.08 V, slower sign", "",
             corner_table(found, candidates, "decision", "candidate"), "",
             "## Energy (fJ), 1 mV, 1.2 V", "", corner_table(found, candidates, "energy", "candidate", 1), "",
             "## Decision time (ns) at 20 mV and 1.0 V, nominal devices", "",
             corner_table(found, candidates, "yield", "candidate"), "",
             "## Higher output at the end of reset (V), after a 20 mV decision, 1.0 V", "",
             "The 5 ns reset of the 100 MHz clock follows a 20 ns evaluation. The port table has both outputs low "
             "in reset, judged here as below VDD/2.", "",
             corner_table(found, candidates, "reset_level", "candidate", 3), "",
             "## Decision time (ns), 1 mV, 1.08 V, first-stage tail at 0.42/0.35", "",
             corner_table(found, candidates, "tail_fault", "candidate"), "",
             *(["## Noise (mV), input-referred, the noise bench at 1.2 V", "",
                corner_table(found, candidates, "noise", "candidate", 3), "",
                *(["## Noise (mV), input-referred, the noise bench at 1.0 V", "",
                   corner_table(found, candidates, "noise_low", "candidate", 3), ""] if noise_low else []),
                "## Drains at the end of evaluation (V), losing / winning, 1 mV, 1.08 V", "",
                corner_table(found, candidates, "drains", "candidate", 3, both=True), ""] if every else []),
             "## Energy by supply branch (fJ), 1 mV, 1.2 V", "",
             "| candidate | corner | " + " | ".join(ENERGY_PARTS) + " |", "|---|---|" + "---|" * len(ENERGY_PARTS)]
    for candidate in candidates:
        for name in table:
            value = found[candidate.name]["energy"].get(name)
            split = value[1] if isinstance(value, tuple) else {}
            parts.append(f"| {candidate.name} | {name} | " + " | ".join(cell(split.get(b), 1) for b in ENERGY_PARTS) + " |")
    pairs = EVERY_PAIR if every else OFFSET_PAIRS
    nominal = "tt_1.2" if every else "tt12"
    budgets = [("tt", 1.2)] + ([WORST_OFFSET] if every else [])
    parts += ["", "## Offset", "",
              f"Budget from the sensitivity to the kit's own threshold term of each group, at "
              + ", and at ".join(f"{corner} and {vdd:.1f} V" for corner, vdd in budgets) + ". "
              f"Monte Carlo of {samples} samples, seeds 1 to {samples}, mismatch on every device. A sample whose "
              f"search ended undecided wider than {RESOLVED_MV:g} mV is unresolved and left out of mean and sigma; "
              f"the last column counts them in the order of the Monte Carlo columns.", "",
              "| candidate | " + " | ".join(f"budget {corner} {vdd:.1f} V" for corner, vdd in budgets)
              + " | MC sigma tt 1.2 V | MC mean tt 1.2 V | "
              + " | ".join(f"MC sigma {corner} {vdd:.1f} V" for key, (corner, vdd) in pairs.items() if key != nominal)
              + " | unresolved samples |",
              "|---|" + "---|" * (len(budgets) + len(pairs) + 2)]
    groups = []
    ranking, aimed = [], []
    for candidate in offset_candidates:
        totals = []
        for index, (corner, vdd) in enumerate(budgets):
            rows_here, total = offset_budget(candidate, table[corner], vdd, workers)
            totals.append(total)
            if index == 0:
                rows = rows_here
        runs = {}
        for key, (corner, vdd) in pairs.items():
            try:
                runs[key] = montecarlo(candidate, table[corner], vdd, samples, workers=workers)
            except StudyError as error:
                runs[key] = {"sigma_mv": error, "mean_mv": error, "unresolved": samples}
        unresolved = ", ".join(f"{runs[key]['unresolved']}" for key in pairs)
        parts.append(f"| {candidate.name} | " + " | ".join(f"{total:.2f}" for total in totals)
                     + f" | {cell(runs[nominal]['sigma_mv'])} | {cell(runs[nominal]['mean_mv'])} | "
                     + " | ".join(cell(runs[key]["sigma_mv"]) for key in pairs if key != nominal)
                     + f" | {unresolved} |")
        groups.append((candidate, rows))
        judged = found[candidate.name]
        figures = {"decision": judged["decision"], "energy": judged["energy"], "yield": judged["yield"],
                   "offset_sigma": [runs[key]["sigma_mv"] for key in runs],
                   "offset_mean": [runs[nominal]["mean_mv"]], "reset_level": judged["reset_level"],
                   **({"noise": judged["noise"]} if every else {})}
        ranking.append((candidate, *relative_misses(figures, limits)))
        if every:
            aimed.append((candidate, *relative_misses(figures, TARGET_LIMITS)))
    parts += ["", "## Largest relative miss", "",
              "Each binding row's worst figure over its limit: decision time over 3 ns, energy over 150 fJ, the 20 mV "
              "decision at 1.0 V over 5 ns, offset sigma over 5 mV, the magnitude of the mean at tt and 1.2 V over "
              "5 mV, and the higher output at the end of reset over VDD/2. A run that failed counts as infinite. "
              + ("Noise over 1 mV at tt and 1.2 V is judged too, and area is not judged on the schematic." if every
               else "Noise and area are not judged on the schematic."), "",
              "| candidate | " + " | ".join(limits) + " | largest |", "|---|" + "---|" * (len(limits) + 1)]
    for candidate, misses, largest in sorted(ranking, key=lambda item: item[2]):
        parts.append(f"| {candidate.name} | " + " | ".join(f"{misses[row]:.3f}" for row in limits)
                     + f" | {largest:.3f} |")
    if every:
        parts += ["", "## Largest relative miss of the design targets", "",
                  "The same figures over the design targets where one is set inside the limit: decision time over "
                  f"{TARGETS['decision']:g} ns, energy over {TARGETS['energy']:g} fJ, offset sigma over "
                  f"{TARGETS['offset_sigma']:g} mV and noise over {TARGETS['noise']:g} mV; the other rows at their limits.",
                  "", "| candidate | " + " | ".join(TARGET_LIMITS) + " | largest |",
                  "|---|" + "---|" * (len(TARGET_LIMITS) + 1)]
        for candidate, misses, largest in sorted(aimed, key=lambda item: item[2]):
            parts.append(f"| {candidate.name} | " + " | ".join(f"{misses[row]:.3f}" for row in TARGET_LIMITS)
                         + f" | {largest:.3f} |")
    for candidate, rows in groups:
        parts += ["", f"Offset budget of {candidate.name} (mV, tt, 1.2 V):", "",
                  "| group | device | area a side (um2) | sensitivity | sigma |", "|---|---|---|---|---|"]
        for key, row in sorted(rows.items(), key=lambda item: -item[1]["sigma_mv"]):
            parts.append(f"| {'/'.join(row['members'])} | {row['kind']} | {row['area_um2']:.2f} | "
                         f"{row['sensitivity']:.3f} | {row['sigma_mv']:.2f} |")
    text = "\n".join(parts) + "\n"
    if out:
        Path(out).write_text(text)
    return text


DEVICE_PROBE = """
xn nd ng 0 0 sky130_fd_pr__nfet_01v8_lvt l={l} w={w} nf=1
xp pd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt l={l} w={w} nf=1
vdd vdd 0 {vdd}
vnd nd 0 {vdd}
vng ng 0 {half}
vpd pd 0 0
vpg pg 0 {half}
.control
op
let n_ua_per_um = -i(vnd) / {w} * 1e6
let p_ua_per_um = i(vpd) / {w} * 1e6
print n_ua_per_um
print p_ua_per_um
.endc
.end
"""


def device_job(arguments):
    name, corner, vdd, l, w = arguments
    folder = RUNS / "devices" / f"{name}_{vdd}_{l}_{w}"
    deck = header(corner, vdd) + DEVICE_PROBE.format(l=l, w=w, vdd=vdd, half=vdd / 2)
    found = simulate(deck, folder, ["n_ua_per_um", "p_ua_per_um"])
    return name, vdd, l, w, found["n_ua_per_um"][0], found["p_ua_per_um"][0]


def devices(workers=None):
    """Drain current a um of width, gate at VDD/2 and drain at VDD; off current is the leakage study's."""
    table = corners()
    jobs = [(name, table[name], 1.08, l, w) for name in table for l in (0.35, 0.5, 0.6, 1.0) for w in (0.42, 1.5, 5.0)]
    return parallel(device_job, jobs, workers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.studies.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    search_command = commands.add_parser("search", help="draw candidates of one topology and screen them")
    search_command.add_argument("topology", choices=topologies.TOPOLOGIES)
    search_command.add_argument("--count", type=int, default=96)
    search_command.add_argument("--seed", type=int, default=1)
    search_command.add_argument("--corners", default="ss_cold", help="decision corners, comma separated")
    search_command.add_argument("--pairs", help="input pair units to draw from, comma separated, in place of the defaults")
    commands.add_parser("devices", help="current densities of the two devices at the study's biases")
    report_command = commands.add_parser("report", help="judge the named candidates and write their tables")
    report_command.add_argument("--candidates", default="first",
                                help="candidates, comma separated, or a set: " + ", ".join(SETS))
    report_command.add_argument("--offset", help="candidates whose offset is judged, comma separated (default: every one)")
    report_command.add_argument("--samples", type=int, default=40)
    report_command.add_argument("--out")
    report_command.add_argument("--workers", type=int)
    report_command.add_argument("--every-corner", action="store_true",
                                help="Monte Carlo at every corner and supply, and the budget at ss_hot and 1.0 V too")
    report_command.add_argument("--noise-corners", action="store_true", help="the noise bench at every corner and 1.0 V")
    args = parser.parse_args(argv)
    command = "python3 -m phetile.studies.sizing " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        if args.command == "search":
            decision_corners = tuple(args.corners.split(","))
            unknown = set(decision_corners) - set(corners())
            if unknown:
                raise StudyError(f"unknown corner {', '.join(sorted(unknown))}")
            levers = dict(LEVERS[args.topology])
            if args.pairs:
                levers["pair"] = args.pairs.split(",")
            results = search(lean(args.topology), levers, args.count, args.seed, decision_corners=decision_corners)
            print(f"# written by {command}")
            print("| score | decision (ns) | energy ff_hot (fJ) | pair sigma (mV) | sizes |")
            print("|---|---|---|---|---|")
            for candidate, slow, spent, parts in sorted(results, key=lambda row: score(row[1], row[2])):
                changed = ", ".join(f"{name} {getattr(candidate.sizes, name).text()}" for name in levers)
                print(f"| {score(slow, spent):.3f} | {cell(slow)} | {cell(spent, 1)} | {pair_sigma(candidate):.2f} | {changed} |")
        elif args.command == "devices":
            print(f"# written by {command}")
            print("| corner | VDD (V) | L (um) | W (um) | gate | nfet (uA/um) | pfet (uA/um) |")
            print("|---|---|---|---|---|---|---|")
            for name, vdd, l, w, n_density, p_density in devices():
                print(f"| {name} | {vdd} | {l} | {w} | VDD/2 | {n_density:.4g} | {p_density:.4g} |")
        else:
            offset_names = args.offset.split(",") if args.offset else None
            names = SETS.get(args.candidates, args.candidates.split(","))
            print(report(names, args.samples, args.out, args.workers, command, offset_names, args.every_corner,
                         args.noise_corners), end="")
    except StudyError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
