"""Trip point of the sense inverters against the balance point of the latch, and the loser's pulse."""

import argparse
import math
import re
import sys
from pathlib import Path

from ..cell import Cell
from ..cells.double_tail_comparator import DRAWN, unit
from ..ngspice import SimulationError, bench_body, corners, header, parallel, simulate
from . import sizing, topologies

RUNS = Path("build") / "trip"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SUPPLIES = (1.2, sizing.DECISION_VDD, sizing.YIELD_VDD)
SIGNS = (1, -1)
WORKERS = 4
DEFAULT = sizing.Candidate("default", "release", DRAWN)

SENSE = ("SPN", "SPP")

# other sense inverters (nMOS, pMOS), judged by their trip point alone
SENSE_OPTIONS = [("0.42/0.7", "0.84/0.35"), ("0.42/1", "0.84/0.35"), ("0.42/2", "1.26/0.35"), ("0.42/1", "2/0.35x2")]
LATCH = ("T2", "LPP", "LPN", "LNP", "LNN", "QP", "QN")

# a 0.5 mV step keeps the interpolated crossing well inside a mV
TRIP_SWEEP = """
xsense latp senp vdd 0 sense_inverter
vdd vdd 0 {vdd}
vin latp 0 0
.control
dc vin 0 {vdd} 0.5m
let difference = v(senp) - v(latp)
meas dc trip_v when difference = 0
.endc
.end
"""

# the tie removes the latch's regenerative mode, so the operating point is the balanced state the free latch leaves
BALANCE = """
xlatch 0 0 0 latp latn vdd 0 latch
vdd vdd 0 {vdd}
vtie latp latn 0
.control
op
let balance_v = v(latp)
print balance_v
.endc
.end
"""

EVALUATION = """.control
{tran}
let half_v = v(vdd)[0] / 2
print half_v
meas tran t_clock when v(clk) = $&half_v rise = 2
meas tran t_reset when v(clk) = $&half_v fall = 2
let evaluation_ns = (t_reset - t_clock) * 1e9
print evaluation_ns
meas tran latp_peak max v(xdut.latp) from = $&t_clock to = $&t_reset
meas tran latn_peak max v(xdut.latn) from = $&t_clock to = $&t_reset
meas tran outp_peak max v(outp) from = $&t_clock to = $&t_reset
meas tran outn_peak max v(outn) from = $&t_clock to = $&t_reset
if {winner}_peak ge half_v
  meas tran t_decided when v({winner}) = $&half_v rise = 1 from = $&t_clock
  let decision_ns = (t_decided - t_clock) * 1e9
  print decision_ns
end
.endc
.end
"""

PEAKS = ["latp_peak", "latn_peak", "outp_peak", "outn_peak"]


# parts of the schematic

def part(name, devices, ports, sizes=None):
    """Named devices of the comparator's schematic, as written there, in a subcircuit of their own."""
    whole = topologies.schematic(sizes or DRAWN, DEFAULT.topology)
    chosen = [device for device in whole.devices if device.name in devices]
    if len(chosen) != len(devices):
        raise SimulationError(f"the schematic lacks one of {', '.join(devices)}")
    cell = Cell(name, ports=list(ports))
    cell.devices = chosen
    return cell.spice("the trip study")


def single(found, name):
    values = found.get(name)
    if not values:
        raise SimulationError(f"{name} was not printed")
    if len(values) != 1 or not math.isfinite(values[0]):
        raise SimulationError(f"{name} was printed as {values}, not as one figure")
    return values[0]


def trip_point(corner, vdd, folder, sizes=None):
    deck = header(corner, vdd) + part("sense_inverter", SENSE, ["latp", "senp", "vdd", "vss"], sizes) \
        + TRIP_SWEEP.format(vdd=vdd)
    return single(simulate(deck, folder, ["trip_v"]), "trip_v")


def balance_point(corner, vdd, folder, sizes=None):
    deck = header(corner, vdd) + part("latch", LATCH, ["clkb", "dip", "din", "latp", "latn", "vdd", "vss"], sizes) \
        + BALANCE.format(vdd=vdd)
    return single(simulate(deck, folder, ["balance_v"]), "balance_v")


# transient of the whole comparator

def sides(sign):
    """Winner and loser, each as (latch node, output); a positive input raises latp and outp."""
    if sign not in (1, -1):
        raise ValueError(f"sign {sign} is neither 1 nor -1")
    plus, minus = ("latp", "outp"), ("latn", "outn")
    return (plus, minus) if sign > 0 else (minus, plus)


def stimulus(sign, long=False):
    """The decision deck's sources and loads for one sign, and its tran line."""
    body = bench_body("decision")
    if long:
        body = sizing.stretched(body)
    if body.count(".param side = 1\n") != 1 or body.count(".control") != 1:
        raise SimulationError("the decision deck no longer holds one '.param side = 1' and one control block")
    circuit, control = body.replace(".param side = 1\n", f".param side = {sign}\n").split(".control")
    tran = re.findall(r"^\s*(tran\s.*)$", control, re.MULTILINE)
    if len(tran) != 1:
        raise SimulationError("the decision deck no longer holds one tran line")
    return circuit, tran[0].strip()


def outcome(sign, found):
    """The loser's peaks and the winner's decision time, which is None when the winner stayed below VDD/2."""
    winner, loser = sides(sign)
    for name in PEAKS + ["half_v", "evaluation_ns"]:
        single(found, name)
    half = single(found, "half_v")
    result = {"latch_peak": single(found, loser[0] + "_peak"), "output_peak": single(found, loser[1] + "_peak"),
              "half": half, "evaluation_ns": single(found, "evaluation_ns"), "decision_ns": None}
    if single(found, winner[1] + "_peak") >= half:
        result["decision_ns"] = single(found, "decision_ns")
    return result


def transient(corner, vdd, sign, folder, long=False, candidate=DEFAULT):
    winner, _ = sides(sign)
    circuit, tran = stimulus(sign, long)
    deck = header(corner, vdd) + sizing.netlist(candidate) + circuit + EVALUATION.format(tran=tran, winner=winner[1])
    return outcome(sign, simulate(deck, folder, PEAKS + ["half_v", "evaluation_ns"]))


# judging

def findings(trip, balance, result):
    """What fails in one run, as short phrases; an empty list holds."""
    found = []
    if result["output_peak"] >= result["half"]:
        found.append("loser crosses VDD/2")
    if trip <= balance:
        found.append("trip below balance")
    if result["decision_ns"] is None:
        found.append("undecided")
    return found


def failed(rows):
    """Any finding fails, except an undecided evaluation of the decision deck whose longer repeat decided."""
    repeated = {(row["corner"], row["vdd"], row["sign"]) for row in rows
                if row["long"] and row["result"]["decision_ns"] is not None}
    for row in rows:
        for finding in findings(row["trip"], row["balance"], row["result"]):
            if finding != "undecided" or (row["corner"], row["vdd"], row["sign"]) not in repeated:
                return True
    return False


def highest_output(rows):
    return max(rows, key=lambda row: row["result"]["output_peak"] / row["result"]["half"])


def closest_latch(rows):
    return min(rows, key=lambda row: row["trip"] - row["result"]["latch_peak"])


# runs

def levels_job(arguments):
    name, corner, vdd = arguments
    folder = RUNS / f"{name}_{vdd}"
    return (name, vdd), (trip_point(corner, vdd, folder / "trip"), balance_point(corner, vdd, folder / "balance"))


def transient_job(arguments):
    name, corner, vdd, sign, long = arguments
    folder = RUNS / f"{name}_{vdd}" / (("long_" if long else "") + ("plus" if sign > 0 else "minus"))
    return (name, vdd, sign, long), transient(corner, vdd, sign, folder, long)


def option_job(arguments):
    index, name, corner, vdd = arguments
    sense_n, sense_p = SENSE_OPTIONS[index]
    sizes = DRAWN.changed(sense_n=sense_n, sense_p=sense_p)
    return (index, name, vdd), trip_point(corner, vdd, RUNS / f"option{index}_{name}_{vdd}", sizes)


def options(names=CORNERS, supplies=(1.2, sizing.YIELD_VDD), workers=WORKERS):
    table = corners()
    jobs = [(index, name, table[name], vdd) for index in range(len(SENSE_OPTIONS)) for name in names
            for vdd in supplies]
    return dict(parallel(option_job, jobs, workers))


def gate_area(text):
    size = unit(text)
    return size.w * size.l / 1e6


def option_lines(rows, trips, names=CORNERS, supplies=(1.2, sizing.YIELD_VDD)):
    """Trip point less balance point in mV for each sense inverter, corner and supply."""
    balance = {(row["corner"], row["vdd"]): row["balance"] for row in rows}
    heads = [f"{name}, {vdd} V" for vdd in supplies for name in names]
    lines = ["| nMOS | pMOS | gate area (um2) | " + " | ".join(heads) + " |", "|---|---|---|" + "---|" * len(heads)]
    default = (DRAWN.sense_n.text(), DRAWN.sense_p.text())
    levels = {(row["corner"], row["vdd"]): row["trip"] for row in rows}
    for index, (sense_n, sense_p) in [(None, default)] + list(enumerate(SENSE_OPTIONS)):
        cells = []
        for vdd in supplies:
            for name in names:
                trip_v = levels[(name, vdd)] if index is None else trips[(index, name, vdd)]
                cells.append(f"{(trip_v - balance[(name, vdd)]) * 1000:+.0f}")
        area = gate_area(sense_n) + gate_area(sense_p)
        lines.append(f"| {sense_n} | {sense_p} | {area:.3f} | " + " | ".join(cells) + " |")
    return lines


def study(names=CORNERS, supplies=SUPPLIES, workers=WORKERS):
    table = corners()
    unknown = [name for name in names if name not in table]
    if unknown:
        raise SimulationError(f"unknown corner {', '.join(unknown)} (known: {', '.join(table)})")
    levels = dict(parallel(levels_job, [(name, table[name], vdd) for name in names for vdd in supplies], workers))
    jobs = [(name, table[name], vdd, sign, False) for name in names for vdd in supplies for sign in SIGNS]
    results = dict(parallel(transient_job, jobs, workers))

    # longer evaluation where the deck's own leaves a case undecided
    slow = [(name, corner, vdd, sign, True) for name, corner, vdd, sign, _ in jobs
            if results[(name, vdd, sign, False)]["decision_ns"] is None]
    if slow:
        results.update(parallel(transient_job, slow, workers))

    rows = []
    for vdd in supplies:
        for name in names:
            for sign in SIGNS:
                for long in (False, True):
                    if (name, vdd, sign, long) in results:
                        trip, balance = levels[(name, vdd)]
                        rows.append({"corner": name, "vdd": vdd, "sign": sign, "long": long, "trip": trip,
                                     "balance": balance, "result": results[(name, vdd, sign, long)]})
    return rows


# report

def verdict(row):
    return ", ".join(findings(row["trip"], row["balance"], row["result"])) or "holds"


def table_lines(rows):
    lines = ["| corner | sign | evaluation (ns) | trip point (V) | balance point (V) | losing latch node peak (V) "
             "| losing output peak (V) | VDD/2 (V) | decision time (ns) | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        result = row["result"]
        decision = "none" if result["decision_ns"] is None else f"{result['decision_ns']:.2f}"
        lines.append(f"| {row['corner']} | {row['sign']:+d} mV | {result['evaluation_ns']:.1f} | {row['trip']:.3f} "
                     f"| {row['balance']:.3f} | {result['latch_peak']:.3f} | {result['output_peak']:.4f} "
                     f"| {result['half']:.3f} | {decision} | {verdict(row)} |")
    return lines


def summary(rows):
    sentences = []
    gaps = [(row["balance"] - row["trip"]) * 1000 for row in rows]
    below = [row for row in rows if row["trip"] <= row["balance"]]
    if len(below) == len(rows):
        sentences.append(f"The sense inverter trips below the latch's balance point in every case, by {min(gaps):.0f} "
                         f"to {max(gaps):.0f} mV. The buffers therefore do not meet the rule of Design review, case 2, "
                         f"which asks for a trip point above the balance point.")
    elif below:
        cases = ", ".join(sorted({f"{row['corner']} at {row['vdd']} V" for row in below}))
        sentences.append(f"The sense inverter trips below the latch's balance point at {cases}.")
    else:
        sentences.append(f"The sense inverter trips above the latch's balance point in every case, by "
                         f"{-max(gaps):.0f} mV at least.")

    crossed = [row for row in rows if row["result"]["output_peak"] >= row["result"]["half"]]
    if crossed:
        cases = ", ".join(f"{row['corner']} at {row['vdd']} V and {row['sign']:+d} mV" for row in crossed)
        sentences.append(f"The losing output crosses VDD/2 at {cases}.")
    else:
        high = highest_output(rows)
        sentences.append(f"The losing output stays below VDD/2 in every run, and its highest peak is "
                         f"{high['result']['output_peak'] * 1000:.1f} mV ({high['corner']}, {high['vdd']} V, "
                         f"{high['sign']:+d} mV).")

    if all(row["result"]["latch_peak"] < row["balance"] for row in rows):
        sentences.append("The losing latch node turns back below the balance point in every run.")
    close = closest_latch(rows)
    margin = (close["trip"] - close["result"]["latch_peak"]) * 1000
    where = f"{close['corner']}, {close['vdd']} V, {close['sign']:+d} mV"
    if margin > 0:
        sentences.append(f"Its peak stays {margin:.0f} mV below the trip point at the closest ({where}), so the "
                         f"losing sense inverter does not switch.")
    else:
        sentences.append(f"Its peak rises {-margin:.0f} mV past the trip point at {where}, so the losing sense "
                         f"inverter switches partly.")

    short = {(row["corner"], row["vdd"], row["sign"]): row for row in rows if not row["long"]}
    repeated = {}
    for row in rows:
        if row["long"]:
            repeated.setdefault((row["corner"], row["vdd"]), []).append(row)
    for (name, vdd), group in repeated.items():
        first = short[(name, vdd, group[0]["sign"])]["result"]["evaluation_ns"]
        signs = " and ".join(f"{row['sign']:+d} mV" for row in group)
        outcomes = " and ".join("none" if row["result"]["decision_ns"] is None
                                else f"{row['result']['decision_ns']:.2f} ns" for row in group)
        sentences.append(f"At {name} and {vdd} V the {first:.0f} ns evaluation ends undecided for {signs}, and the "
                         f"{group[0]['result']['evaluation_ns']:.0f} ns evaluation gives decision times of "
                         f"{outcomes}.")
    return " ".join(sentences)


def report(rows, command, trips=None):
    sizes = DEFAULT.sizes
    wiring = ", ".join(f"{value:g} fF on `{net}`" for net, value in DEFAULT.wiring.items())
    parts = [f"<!-- written by {command}; edit the generator, not this file -->", "",
             "# Sense inverter trip point against the latch balance point", "",
             f"The comparator has the cell's default sizes (topology `release`) with the sizing study's wiring "
             f"({wiring}) and the decision deck's 5 fF loads. The trip point is the input at which the output of one "
             f"sense inverter (the `SP` devices, nMOS {sizes.sense_n.text()} and pMOS {sizes.sense_p.text()} um, "
             f"junctions as the schematic writes them) equals its input, from a DC sweep in 0.5 mV steps. The balance "
             f"point is the operating point of the latch devices (`T2`, `LPP`, `LPN`, `LNP`, `LNN`, `QP`, `QN`) with "
             f"the tail on, `dip` and `din` at 0 V and `latp` tied to `latn`, because the tie removes the "
             f"regenerative mode and leaves the balanced state that the free latch passes through. Each transient is "
             f"one ngspice run of the whole schematic with the decision deck's sources and timing at +1 mV or -1 mV, "
             f"and the figures are read over the timed evaluation, from the rising clock edge to reset. A positive "
             f"input (`inp` above `inn`) is decided by `outp`, so its loser is `latn` and `outn`. A run that ends "
             f"that evaluation undecided is repeated with the 20 ns evaluation of the sizing study's 20 mV figure. "
             f"The verdict holds when the losing output stays below VDD/2, the trip point is above the balance point "
             f"and the winner crosses VDD/2 before reset.", ""]
    for vdd in sorted({row["vdd"] for row in rows}, reverse=True):
        parts += [f"## {vdd} V", ""] + table_lines([row for row in rows if row["vdd"] == vdd]) + [""]
    parts += ["## Result", "", summary(rows)]
    if trips is not None:
        parts += ["", "## Other sense inverters", "",
                  "Each row gives the trip point of a sense inverter less the balance point above, in mV, from the same "
                  "DC sweep. The first row is the default. The gate area is the sum of both devices' W times L, "
                  "which the inverter adds to each latch node.", ""]
        parts += option_lines(rows, trips)
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.studies.trip")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, comma separated")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    command = "python3 -m phetile.studies.trip " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        names = tuple(args.corners.split(","))
        rows = study(names, workers=args.workers)
        trips = options(names, workers=args.workers) if set(names) == set(CORNERS) else None
    except SimulationError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    print(report(rows, command.strip(), trips), end="")
    return 1 if failed(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
