"""Input-referred noise of the comparator on its schematic and extraction, by corner, supply and device group."""

import argparse
import json
import math
import resource
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy

from .. import noise
from ..montecarlo import sigma_interval
from ..ngspice import LIMITS, ROOT, SimulationError, corners, header, limits_table, parallel, simulate

RUNS = ROOT / "build" / "noise_study"
NETLISTS = {"schematic": ROOT / "build" / "double_tail_comparator" / "double_tail_comparator.spice",
            "extraction": ROOT / "build" / "signoff" / "double_tail_comparator" / "netlists"
                          / "double_tail_comparator.spice"}
MAKES = {"schematic": "make views", "extraction": "make signoff"}
SUPPLIES = (1.0, 1.2)
WORKERS = 4
ROW = "noise_sigma"
NOMINAL = ("tt", 1.2)
CONFIDENCE = 0.95
Z95 = 1.959964

# probit: three inputs at -s, 0 and +s about the trip point, each split over runs of a fixed count
PROBIT_NETLIST = "schematic"
PROBIT_STEPS = (-1, 0, 1)
PROBIT_RUNS = 4
PROBIT_CYCLES = 40
PROBIT_SEED = 1000
PROBIT_TRIALS = 2000
PERIOD = 10e-9
RETRY_SEED = 2


class StudyError(RuntimeError):
    pass


@dataclass
class Run:
    netlist: str
    corner: str
    vdd: float
    temp_c: float
    groups: tuple
    folder: str
    input_v: float = None
    read_s: float = None
    gain: float = None
    spread_v: float = None
    start_s: float = None
    balance_v: float = None
    period_s: float = None
    cycles: int = None
    capacitances: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    error: str = None
    seed: int = 1
    first_error: str = None

    @property
    def whole(self):
        return tuple(self.groups) == noise.GROUPS

    def kt_c(self, net):
        return math.sqrt(noise.kt(self.temp_c) / self.capacitances[net])


# the pick and the arithmetic

def limit(path=LIMITS):
    try:
        table = limits_table(path, "limits")
    except SimulationError as error:
        raise StudyError(str(error)) from None
    for row in table.get("spec", []):
        if row.get("name") == ROW:
            return float(row["max"]) * 1e-3
    raise StudyError(f"{path} holds no row {ROW}")


def worst(runs, netlist="extraction"):
    """The corner and supply of a netlist with the largest whole figure."""
    good = [run for run in runs if run.netlist == netlist and run.whole and run.error is None]
    if not good:
        raise StudyError(f"no {netlist} run gave a figure")
    run = max(good, key=lambda run: run.input_v)
    return run.corner, run.vdd


def shares(whole, alone):
    """Each group's square against the whole figure's square, and the sum of the squares against it."""
    if not whole > 0:
        raise StudyError(f"a whole figure of {whole} is no figure")
    parts = {name: (value / whole) ** 2 for name, value in alone.items()}
    return parts, sum(parts.values())


def squares_error(whole, alone, cycles):
    """Standard error of the sum of squares over the whole square, with every figure taken as independent."""
    relative = 1 / math.sqrt(2 * (cycles - 1))
    total = sum(value ** 2 for value in alone.values())
    spread = math.sqrt(sum((2 * relative * value ** 2) ** 2 for value in alone.values()))
    return total / whole ** 2 * math.sqrt((spread / total) ** 2 + (2 * relative) ** 2)


# probit

def normal_cdf(values):
    return numpy.array([0.5 * math.erfc(-value / math.sqrt(2)) for value in numpy.ravel(values)])


def normal_pdf(values):
    values = numpy.asarray(values, dtype=float)
    return numpy.exp(-values ** 2 / 2) / math.sqrt(2 * math.pi)


def probit_weight(z):
    """Fisher information on sigma of one decision at z standard deviations from the trip point, times sigma^2."""
    p = normal_cdf([z])[0]
    return normal_pdf(z) ** 2 * z ** 2 / (p * (1 - p))


def probit_fit(inputs, ups, totals, iterations=100):
    """Maximum likelihood of P(up) = Phi((x - mean) / sigma), by Fisher scoring on a + b x."""
    x = numpy.asarray(inputs, dtype=float)
    k = numpy.asarray(ups, dtype=float)
    n = numpy.asarray(totals, dtype=float)
    if len(x) < 2 or numpy.any(n <= 0) or numpy.any(k < 0) or numpy.any(k > n):
        raise StudyError("the probit needs two inputs or more, each with counts between 0 and its total")
    highest_down = x[k < n].max() if numpy.any(k < n) else -math.inf
    lowest_up = x[k > 0].min() if numpy.any(k > 0) else math.inf
    if highest_down <= lowest_up:
        raise StudyError("the decisions separate completely, so the probit has no finite sigma")
    scale = float(numpy.ptp(x)) or 1.0
    u = x / scale

    def likelihood(a, b):
        p = numpy.clip(normal_cdf(a + b * u), 1e-300, 1 - 1e-16)
        return float(numpy.sum(k * numpy.log(p) + (n - k) * numpy.log(1 - p)))

    a, b = 0.0, 1.0
    for _ in range(iterations):
        eta = a + b * u
        p = numpy.clip(normal_cdf(eta), 1e-15, 1 - 1e-15)
        weight = normal_pdf(eta) / (p * (1 - p))
        score = numpy.array([numpy.sum((k - n * p) * weight), numpy.sum((k - n * p) * weight * u)])
        info_weight = n * normal_pdf(eta) * weight
        information = numpy.array([[numpy.sum(info_weight), numpy.sum(info_weight * u)],
                                   [numpy.sum(info_weight * u), numpy.sum(info_weight * u * u)]])
        step = numpy.linalg.solve(information, score)
        if numpy.max(numpy.abs(step)) < 1e-10:
            break

        # halve a step that lowers the likelihood
        before = likelihood(a, b)
        while likelihood(a + step[0], b + step[1]) < before and numpy.max(numpy.abs(step)) > 1e-12:
            step = step / 2
        a, b = a + step[0], b + step[1]
    else:
        raise StudyError(f"the probit fit did not settle in {iterations} steps")
    if not b > 0:
        raise StudyError("the decisions fall as the input rises")
    covariance = numpy.linalg.inv(information)
    b_error = math.sqrt(covariance[1, 1])
    sigma = scale / b
    mean = -a / b * scale
    gradient = numpy.array([-1 / b, a / b ** 2]) * scale
    mean_error = math.sqrt(gradient @ covariance @ gradient)
    high = scale / (b - Z95 * b_error) if b > Z95 * b_error else math.inf
    return {"sigma": float(sigma), "mean": float(mean), "sigma_error": float(sigma * b_error / b),
            "mean_error": mean_error, "sigma_interval": (float(scale / (b + Z95 * b_error)), float(high)),
            "mean_interval": (float(mean - Z95 * mean_error), float(mean + Z95 * mean_error))}


def probit_spread(sigma, steps=PROBIT_STEPS, count=PROBIT_RUNS * PROBIT_CYCLES, trials=PROBIT_TRIALS, seed=1):
    """Relative spread of the fitted sigma over synthetic counts, inputs at steps times sigma."""
    generator = numpy.random.default_rng(seed)
    inputs = [step * sigma for step in steps]
    chances = normal_cdf(numpy.array(steps, dtype=float))
    fitted = []
    for _ in range(trials):
        ups = generator.binomial(count, chances)
        try:
            fitted.append(probit_fit(inputs, ups, [count] * len(steps))["sigma"])
        except StudyError:
            fitted.append(math.inf)
    fitted = numpy.array(fitted)
    finite = fitted[numpy.isfinite(fitted)]
    return float(numpy.std(finite, ddof=1) / sigma), len(fitted) - len(finite)


# runs

def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_netlists(paths=None):
    paths = paths or NETLISTS
    found = {}
    for name, path in paths.items():
        try:
            found[name] = Path(path).read_text()
        except OSError:
            made = MAKES.get(name)
            raise StudyError(f"the {name} netlist {path} is missing" + (f" ({made} writes it)" if made else "")) \
                from None
    return found


def folder_of(netlist, corner, vdd, groups):
    label = "whole" if tuple(groups) == noise.GROUPS else "_".join(groups)
    return RUNS / netlist / f"{corner}_{vdd:g}" / label


def write_header(folder, corner, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.sp"
    path.write_text(header(corner, vdd))
    return str(path.resolve())


def stop_reason(folder):
    """The line of a noise run's log that says why ngspice stopped, or an empty string."""
    try:
        text = (Path(folder) / "noise" / "run.log").read_text()
    except OSError:
        return ""
    for line in text.splitlines():
        if "too small" in line.lower():
            return line.strip()
    return ""


def bench_job(arguments):
    netlist, text, name, corner, vdd, groups = arguments
    folder = folder_of(netlist, name, vdd, groups)
    run = Run(netlist, name, vdd, corner["temp"], tuple(groups), str(folder.relative_to(ROOT)))
    before = cpu_seconds()
    for seed in (1, RETRY_SEED):
        run.seed = seed
        try:
            result = noise.measure(text, write_header(folder, corner, vdd), folder, vdd, corner["temp"],
                                   groups, noise.cycles_for(), seed)
        except (noise.NoiseError, SimulationError) as error:
            run.error = str(error).replace(f"{ROOT}/", "")
            # only a failed noise run is repeated, on other draws
            if not run.error.startswith("noise: "):
                break
            reason = stop_reason(folder)
            if reason:
                run.error += f" ({reason})"
            if seed != 1:
                break
            run.first_error = run.error
        else:
            run.error = None
            (folder / "noise_sources.txt").write_text(noise.describe(result, corner["temp"]))
            run.input_v, run.read_s, run.gain, run.spread_v = (result.input_v, result.read_s, result.gain,
                                                               result.spread_v)
            run.start_s = result.points["start"]
            run.balance_v = result.balance_v
            run.period_s = result.period_s
            run.cycles = result.cycles
            run.capacitances = dict(result.capacitances)
            break
    run.cpu_s = cpu_seconds() - before
    return run


def study(texts, workers=WORKERS):
    table = corners()
    everything = [(netlist, texts[netlist], name, table[name], vdd, noise.GROUPS)
                  for netlist in ("extraction", "schematic") for name in table for vdd in SUPPLIES]
    alone = [(netlist, texts[netlist], NOMINAL[0], table[NOMINAL[0]], NOMINAL[1], (group,))
             for netlist in ("extraction", "schematic") for group in noise.GROUPS]
    runs = parallel(bench_job, everything + alone, workers)

    # the groups alone at the extraction's worst corner and supply, when it is not the nominal one
    try:
        name, vdd = worst(runs)
    except StudyError:
        return runs
    if (name, vdd) != NOMINAL:
        runs += parallel(bench_job, [("extraction", texts["extraction"], name, table[name], vdd, (group,))
                                     for group in noise.GROUPS], workers)
    return runs


def full_clock():
    """The bench's clock edges and reset time with a 10 ns period."""
    return noise.clock_for(PERIOD - 100e-12 - noise.LOW)


def probit_job(arguments):
    index, input_v, seed, text, result, corner, vdd, cycles = arguments
    folder = RUNS / "probit" / f"input{index}_seed{seed}"
    clock = full_clock()
    before = cpu_seconds()
    deck_header = write_header(folder, corner, vdd)
    body, stop = noise.stimulus(input_v=input_v, cycles=noise.SETTLE_CYCLES + cycles, clock=clock)
    # the bench's sources on draws of this run's own seed, with the kT/C draws a full period apart
    noisy = noise.noisy_netlist(text, result.sources, noise.white_table(folder / noise.TABLE, result.sources, stop, seed))
    charges = {net: math.sqrt(noise.kt(corner["temp"]) * result.capacitances[net]) for net in noise.DRAINS}
    opening = result.points["opening"]
    draws = noise.draw_table(folder / noise.DRAWS, noise.DRAINS, noise.SETTLE_CYCLES + cycles, opening, clock, seed)
    noisy = noise.inside(noisy, noise.injection(charges, opening, draws, clock=clock))
    deck = (f"* comparator, probit\n.include {deck_header}\n{noisy}\n{body}.control\ntran {noise.STEP:g} {stop:g}\n"
            f"wrdata waves.txt v(outp) v(outn)\nlet done = 1\nprint done\n.endc\n.end\n")
    simulate(deck, folder, ["done"])
    time, values = noise.read_waves(folder / "waves.txt", ("outp", "outn"))
    ends = [clock.edge(cycle) + clock.high for cycle in range(noise.SETTLE_CYCLES, noise.SETTLE_CYCLES + cycles)]
    differences = [noise.at(time, values["outp"], end) - noise.at(time, values["outn"], end) for end in ends]
    return {"index": index, "input_v": input_v, "seed": seed, "folder": str(folder.relative_to(ROOT)),
            "ups": sum(1 for value in differences if value > 0),
            "undecided": sum(1 for value in differences if abs(value) < vdd / 2),
            "repeats": sum(1 for first, second in zip(differences, differences[1:]) if (first > 0) == (second > 0)),
            "cycles": cycles, "cpu_s": cpu_seconds() - before}


def probit(texts, workers=WORKERS):
    name, vdd = NOMINAL
    corner = corners()[name]
    folder = RUNS / "probit" / "bench"
    text = texts[PROBIT_NETLIST]
    before = cpu_seconds()
    result = noise.measure(text, write_header(folder, corner, vdd), folder, vdd, corner["temp"], noise.GROUPS,
                           noise.cycles_for())
    bench_cpu = cpu_seconds() - before
    (folder / "noise_sources.txt").write_text(noise.describe(result, corner["temp"]))

    centre = result.balance_v
    step_v = float(f"{result.input_v:.2g}")
    jobs, seed = [], PROBIT_SEED
    for index, step in enumerate(PROBIT_STEPS):
        for _ in range(PROBIT_RUNS):
            seed += 1
            jobs.append((index, centre + step * step_v, seed, text, result, corner, vdd, PROBIT_CYCLES))
    parts = parallel(probit_job, jobs, workers)
    return {"corner": name, "vdd": vdd, "netlist": PROBIT_NETLIST, "continuous_v": result.input_v,
            "cycles": result.cycles, "read_s": result.read_s, "gain": result.gain, "centre_v": centre,
            "step_v": step_v, "period_s": result.period_s, "bench_cpu_s": bench_cpu, "parts": parts}


def counts(record):
    inputs, ups, totals = [], [], []
    for index in range(len(PROBIT_STEPS)):
        parts = [part for part in record["parts"] if part["index"] == index]
        inputs.append(parts[0]["input_v"])
        ups.append(sum(part["ups"] for part in parts))
        totals.append(sum(part["cycles"] for part in parts))
    return inputs, ups, totals


# saved records

def save(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        return None
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None


def runs_of(record):
    return [Run(**dict(entry, groups=tuple(entry["groups"]))) for entry in record["runs"]]


# report

def millivolts(value, digits=3):
    return "failed" if value is None else f"{value * 1e3:.{digits}f}"


def interval(run):
    low, high = sigma_interval(run.input_v, run.cycles, CONFIDENCE)
    return f"{low * 1e3:.2f} to {high * 1e3:.2f}"


def status(runs, bound):
    missed = [run.netlist for run in runs if run.error is None and run.input_v > bound]
    failed = [run.netlist for run in runs if run.error is not None]
    if failed:
        return f"failed ({', '.join(failed)})"
    return f"missed ({', '.join(missed)})" if missed else "met"


def find(runs, netlist, corner, vdd, groups=noise.GROUPS):
    for run in runs:
        if run.netlist == netlist and run.corner == corner and run.vdd == vdd and tuple(run.groups) == tuple(groups):
            return run
    return None


def result_lines(runs, bound):
    order = list(corners())
    cases = sorted({(run.vdd, run.corner) for run in runs if run.whole},
                   key=lambda case: (-case[0], order.index(case[1]) if case[1] in order else len(order)))
    lines = ["| corner | VDD (V) | temperature (C) | schematic (mV) | 95 % interval (mV) | extraction (mV) "
             "| 95 % interval (mV) | status |", "|---|---|---|---|---|---|---|---|"]
    for vdd, name in cases:
        pair = [find(runs, netlist, name, vdd) for netlist in ("schematic", "extraction")]
        cells = []
        for run in pair:
            cells += ["failed", "-"] if run is None or run.error else [millivolts(run.input_v), interval(run)]
        temp = next(run.temp_c for run in pair if run is not None)
        lines.append(f"| {name} | {vdd:g} | {temp:g} | " + " | ".join(cells)
                     + f" | {status([run for run in pair if run is not None], bound)} |")
    return lines


def detail_lines(runs):
    order = list(corners())
    lines = ["| netlist | corner | VDD (V) | balancing input (uV) | evaluation start (ns) | read instant (ns) | gain "
             "| noise period (ns) | spread (mV) | C dip (fF) | kT/C dip (mV) | C din (fF) | kT/C din (mV) | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    chosen = sorted((run for run in runs if run.whole),
                    key=lambda run: (run.netlist != "schematic", -run.vdd, order.index(run.corner)
                                     if run.corner in order else len(order)))
    for run in chosen:
        if run.error:
            lines.append(f"| {run.netlist} | {run.corner} | {run.vdd:g} | failed: {run.error} |" + " |" * 9
                         + f" {run.cpu_s:.0f} |")
            continue
        lines.append(f"| {run.netlist} | {run.corner} | {run.vdd:g} | {round(run.balance_v * 1e6) + 0:+d} "
                     f"| {run.start_s * 1e9:.3f} | {run.read_s * 1e9:.3f} | {run.gain:.1f} | {run.period_s * 1e9:.2f} "
                     f"| {run.spread_v * 1e3:.2f} | {run.capacitances['dip'] * 1e15:.2f} "
                     f"| {run.kt_c('dip') * 1e3:.3f} | {run.capacitances['din'] * 1e15:.2f} "
                     f"| {run.kt_c('din') * 1e3:.3f} | {run.cpu_s:.0f} |")
    return lines


def share_section(runs, netlist, corner, vdd):
    whole = find(runs, netlist, corner, vdd)
    alone = {group: find(runs, netlist, corner, vdd, (group,)) for group in noise.GROUPS}
    title = f"### {netlist.capitalize()}, {corner}, {vdd:g} V"
    if whole is None or whole.error or any(run is None or run.error for run in alone.values()):
        broken = [group for group, run in alone.items() if run is None or run.error]
        return [title, "", "No share is given, because a run failed: "
                + ", ".join(broken + (["whole"] if whole is None or whole.error else [])) + "."]
    figures = {group: run.input_v for group, run in alone.items()}
    parts, total = shares(whole.input_v, figures)
    error = squares_error(whole.input_v, figures, whole.cycles)
    lines = [title, "", "| group | devices | alone (mV) | square over the whole square (%) |", "|---|---|---|---|"]
    for group in noise.GROUPS:
        lines.append(f"| {group} | {DEVICES_OF.get(group, '')} | {millivolts(figures[group])} "
                     f"| {parts[group] * 100:.0f} |")
    lines.append(f"| all five | | {millivolts(whole.input_v)} | 100 |")
    lines += ["", f"The squares of the five figures add up to {total * 100:.0f} % of the square of the whole figure "
              f"({sum(value ** 2 for value in figures.values()) * 1e6:.3f} against "
              f"{whole.input_v ** 2 * 1e6:.3f} mV²). "
              f"With {whole.cycles} cycles a figure, and every figure taken as independent, that ratio has a "
              f"standard error of about {error * 100:.0f} %."]
    return lines


DEVICES_OF = {"pair": "input pair", "tail": "first-stage tail and latch tail", "latch": "cross-coupled latch",
              "release": "devices driven by dip and din", "reset": "kT/C of dip and din"}


def probit_section(record, bound):
    if record is None:
        return ["No probit run is recorded. `python3 -m phetile.studies.noise probit` makes one, and "
                "`python3 -m phetile.studies.noise report` then writes this file with it."]
    inputs, ups, totals = counts(record)
    fit = probit_fit(inputs, ups, totals)
    continuous = record["continuous_v"]
    low, high = sigma_interval(continuous, record["cycles"], CONFIDENCE)
    step = record["step_v"]
    per_point = totals[0]
    weight = probit_weight(1.0)
    spread, separated = probit_spread(step, count=per_point)
    needed = math.ceil(1 / (2 * weight * 0.1 ** 2))
    undecided = sum(part["undecided"] for part in record["parts"])
    lines = [f"Decisions were counted on the {record['netlist']} at {record['corner']} and {record['vdd']:g} V, with "
             f"the noisy netlist that the bench builds (every group on, kT/C of dip and din included), its kT/C draws "
             f"one a period apart. Each "
             f"cycle is a full {PERIOD * 1e9:g} ns comparison, and its decision is the sign of v(outp) - v(outn) "
             f"at the end of evaluation, {full_clock().high * 1e9:g} ns after the clock edge. The three inputs are the "
             f"balancing input of the bench ({round(record['centre_v'] * 1e6) + 0:+d} uV) and that input "
             f"{step * 1e3:.2g} mV "
             f"above and below, where {step * 1e3:.2g} mV is the continuous figure rounded to two digits. Every "
             f"input is split over {PROBIT_RUNS} runs of {PROBIT_CYCLES} cycles after one settling cycle, each run "
             f"with its own noise seed.", "",
             "| input (mV) | outp high | cycles | fraction |", "|---|---|---|---|"]
    for value, up, total in zip(inputs, ups, totals):
        lines.append(f"| {value * 1e3:+.4f} | {up} | {total} | {up / total:.3f} |")
    lines += ["", "| figure | input-referred sigma (mV) | 95 % interval (mV) | mean (mV) |", "|---|---|---|---|",
              f"| continuous (bench) | {continuous * 1e3:.3f} | {low * 1e3:.3f} to {high * 1e3:.3f} | |",
              f"| probit fit | {fit['sigma'] * 1e3:.3f} | {fit['sigma_interval'][0] * 1e3:.3f} to "
              f"{fit['sigma_interval'][1] * 1e3:.3f} | {fit['mean'] * 1e3:+.3f} "
              f"({fit['mean_interval'][0] * 1e3:+.3f} to {fit['mean_interval'][1] * 1e3:+.3f}) |", ""]
    agree = fit["sigma_interval"][0] <= high and low <= fit["sigma_interval"][1]
    lines.append(f"The probit fits P(outp high) = Phi((x - mean) / sigma) by maximum likelihood (Fisher scoring on "
                 f"a + b x), and its interval inverts the Wald interval of b. The two intervals "
                 f"{'overlap' if agree else 'do not overlap'}, and the probit sigma is "
                 f"{fit['sigma'] / continuous:.2f} times the continuous figure. "
                 f"{undecided} of {sum(totals)} cycles ended with the outputs less than VDD/2 apart, and their sign "
                 f"was counted as it was.")
    middle = [part for part in record["parts"] if part["index"] == PROBIT_STEPS.index(0)]
    if middle:
        chance = sum(part["ups"] for part in middle) / sum(part["cycles"] for part in middle)
        pairs = sum(part["cycles"] - 1 for part in middle)
        repeats = sum(part["repeats"] for part in middle)
        lines[-1] += (f" At the trip point {repeats} of {pairs} consecutive decisions were equal, against "
                      f"{pairs * (chance ** 2 + (1 - chance) ** 2):.0f} for independent cycles.")
    lines += ["", f"The count follows from the probit's Fisher information. One decision at z = (x - mean) / sigma "
              f"carries phi(z)^2 z^2 / (Phi(z) (1 - Phi(z))) / sigma^2 on sigma, which is {weight:.3f} / sigma^2 at "
              f"z = 1, and the point at the trip point carries none. With n decisions at each of +s and -s and s equal "
              f"to sigma, the relative standard error of sigma is 1 / sqrt(2 n {weight:.3f}), so 10 % needs n = "
              f"{needed}. The {per_point} cycles an input keep the error under 10 % for a sigma from about "
              f"{sigma_range(per_point)[0]:.2f} s to {sigma_range(per_point)[1]:.2f} s. A simulation of the estimator "
              f"with numpy ({PROBIT_TRIALS} synthetic sets of counts at sigma = s, seed 1) gives a relative spread "
              f"of {spread * 100:.1f} %" + (f", with {separated} sets separated completely." if separated else ".")]
    return lines


def sigma_range(count, target=0.1):
    """The sigma, in units of s, over which n decisions at each of +s and -s give the target error."""
    needed = 1 / (2 * count * target ** 2)
    grid = numpy.linspace(0.2, 5.0, 4801)
    good = [z for z in grid if probit_weight(z) >= needed]
    return 1 / max(good), 1 / min(good)


def cpu_lines(runs):
    spans = []
    for netlist in ("schematic", "extraction"):
        chosen = [run.cpu_s for run in runs if run.netlist == netlist and run.whole and run.error is None]
        if chosen:
            spans.append((netlist, min(chosen), max(chosen), sum(chosen) / len(chosen)))
    if not spans:
        return ""
    lines = ["A run of the bench with every group on took " + " and ".join(
        f"{low:.0f} to {high:.0f} s of CPU on the {netlist} (mean {mean:.0f} s)" for netlist, low, high, mean in spans)
        + "."]
    for netlist, _, _, mean in spans:
        if netlist == "extraction":
            count = len(corners()) * len(SUPPLIES)
            lines.append(f"Sign-off runs the bench on the extraction at {count} corners and supplies, which comes to "
                         f"about {mean * count:.0f} s of CPU at that mean.")
    alone = [run.cpu_s for run in runs if not run.whole and run.error is None]
    if alone:
        lines.append(f"A run with one group alone took {min(alone):.0f} to {max(alone):.0f} s.")
    return " ".join(lines)


def report(record, probit_record, command):
    runs = runs_of(record)
    bound = record["limit_v"]
    whole = [run for run in runs if run.whole]
    parts = [f"<!-- written by {command}; edit the generator, not this file -->", "",
             "# Input-referred noise of the double-tail comparator", "",
             "The figure is the input-referred noise sigma of the comparator's `noise` bench "
             "(`phetile.noise`), at 0 V differential input and a common mode of VDD/2. The bench puts a white noise "
             "source in series with the gate of every device of the input pair, the tails, the latch and the release "
             "devices, each sized from the device's own drain noise and gm at its bias, and puts a random kT/C charge "
             "on `dip` and `din` as the reset switches open. Its noise comes from generators of fixed seeds, so a run "
             "repeats exactly. The standard deviation of v(latp) - v(latn) at the read "
             f"instant over {noise.cycles_for()} cycles, divided by the latch's gain at that instant, is the figure. "
             f"The row `{ROW}` allows {bound * 1e3:g} mV at every corner and at both supplies. The schematic is "
             f"`{Path(record['netlists']['schematic']).relative_to(ROOT)}` and the extraction is the one the last "
             f"sign-off wrote (`{Path(record['netlists']['extraction']).relative_to(ROOT)}`).", "",
             "## Result", ""]
    parts += result_lines(runs, bound) + [""]
    sentences = []
    for netlist in ("extraction", "schematic"):
        own = [run for run in whole if run.netlist == netlist]
        good = [run for run in own if run.error is None]
        over = [run for run in good if run.input_v > bound]
        broken = [run for run in own if run.error]
        largest = max(good, key=lambda run: run.input_v) if good else None
        where = f", and the largest figure is {largest.input_v * 1e3:.3f} mV ({largest.corner}, {largest.vdd:g} V)" \
            if largest else ""
        if good and not over and not broken:
            sentences.append(f"On the {netlist} the row is met at every corner and both supplies{where}.")
        elif good:
            sentences.append(f"On the {netlist} the row is met at {len(good) - len(over)} of the {len(own)} corners "
                             f"and supplies{where}.")
        if over:
            sentences.append("It is missed at " + ", ".join(f"{run.corner} and {run.vdd:g} V "
                                                           f"({run.input_v * 1e3:.3f} mV)" for run in over) + ".")
        if broken:
            sentences.append(f"The bench gave no figure on the {netlist} at "
                             + ", ".join(f"{run.corner} and {run.vdd:g} V" for run in broken)
                             + ", so the row is not met there either (see the bench detail).")
    straddle = [run for run in whole if run.error is None
                and sigma_interval(run.input_v, run.cycles, CONFIDENCE)[0] <= bound
                <= sigma_interval(run.input_v, run.cycles, CONFIDENCE)[1]]
    if straddle:
        sentences.append("The 95 % interval holds the limit at " + ", ".join(
            f"{run.corner} and {run.vdd:g} V on the {run.netlist}" for run in straddle)
            + ", so the figure there lies within its statistical error of the limit.")
    sentences.append("Each interval follows from the chi-square distribution of the sample standard deviation, "
                     "and the gain is taken as exact. Every run draws its noise from the bench's generators with seed 1, so "
                     "the corners share their draws and their errors are not independent.")
    parts += [" ".join(sentences), "", "## Bench detail", "",
              "The balancing input is the differential input at which the latch is still balanced at its "
              "regeneration point, and the sources are sized on that run. The gain of v(latp) - v(latn) comes from "
              f"two runs at plus and minus {noise.SMALL_INPUT * 1e3:g} mV, and the read instant, counted from the "
              f"clock edge, is where that gain first reaches {noise.READ_GAIN:g}. The noise run repeats evaluations "
              "of the given period, each ended soon after the read instant, and the spread is the standard deviation "
              "of v(latp) - v(latn) at the read instant. C is the capacitance of the node, read from the step that "
              f"{noise.PROBE_CHARGE * 1e15:g} fC leaves on it, and kT/C is the rms voltage that the reset switch "
              "leaves there.", ""]
    parts += detail_lines(runs) + [""]
    repeated = [run for run in runs if run.first_error]
    if repeated:
        parts += ["A run whose noise run failed was repeated once with the bench's seed set to "
                  f"{RETRY_SEED}, which draws other noise. These runs were repeated:", ""]
        parts += [f"- {run.netlist}, {run.corner}, {run.vdd:g} V, "
                  f"{'every group' if run.whole else ', '.join(run.groups)}"
                  f": {run.first_error}" + (", good on the repeat" if run.error is None
                                              else f", and the repeat failed too: {run.error}")
                  for run in repeated] + [""]
    parts += ["## Device groups", "",
                                   "Each group's figure is the bench's with only that group's noise on "
                                   "(`--groups`). The groups were run on the extraction at tt and 1.2 V and at its "
                                   "worst corner and supply (the largest whole figure), and on the schematic at tt "
                                   "and 1.2 V. For uncorrelated sources the squares add up to the whole square.", ""]
    cases = [("extraction", *NOMINAL)]
    try:
        name, vdd = worst(runs)
    except StudyError:
        name, vdd = NOMINAL
    if (name, vdd) != NOMINAL:
        cases.append(("extraction", name, vdd))
    cases.append(("schematic", *NOMINAL))
    for case in cases:
        parts += share_section(runs, *case) + [""]
    parts += ["## Probit comparison", ""] + probit_section(probit_record, bound) + [""]
    parts += ["## Commands", "",
              "The results and the device groups were made by this command, which runs the bench through "
              "`phetile.noise.measure` in its own folder under `build/noise_study` for every netlist, corner, supply "
              f"and group, {record['workers']} at a time.", "", "```", record["command"], "```", "",
              cpu_lines(runs) + " The CPU time counts ngspice and the Python of the run, from `getrusage`.", ""]
    if probit_record is not None:
        probit_cpu = sum(part["cpu_s"] for part in probit_record["parts"])
        cycles = sum(part["cycles"] for part in probit_record["parts"])
        parts += ["The probit comparison was made by this command.", "", "```", probit_record["command"], "```", "",
                  f"Its bench run took {probit_record['bench_cpu_s']:.0f} s of CPU, and its "
                  f"{len(probit_record['parts'])} decision runs took {probit_cpu:.0f} s together "
                  f"({probit_cpu / (cycles + len(probit_record['parts'])) :.2f} s a simulated cycle).", ""]
    return "\n".join(parts)


def failed(record):
    bound = record["limit_v"]
    return any(run.error or run.input_v > bound for run in runs_of(record) if run.whole)


def write(text, out):
    if out:
        Path(out).write_text(text)
    else:
        sys.stdout.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.studies.noise")
    parser.add_argument("part", nargs="?", choices=("table", "probit", "report"), default="table")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", help="report file (default standard output)")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else list(argv)
    command = " ".join(["python3 -m phetile.studies.noise"] + words)
    study_path, probit_path = RUNS / "study.json", RUNS / "probit.json"
    try:
        if args.part == "table":
            texts = read_netlists()
            bound = limit()
            runs = study(texts, args.workers)
            save(study_path, {"command": command, "workers": args.workers, "limit_v": bound,
                              "netlists": {name: str(path) for name, path in NETLISTS.items()},
                              "runs": [asdict(run) for run in runs]})
        elif args.part == "probit":
            texts = read_netlists({PROBIT_NETLIST: NETLISTS[PROBIT_NETLIST]})
            record = probit(texts, args.workers)
            save(probit_path, dict(record, command=command))
        record = load(study_path)
        if record is None:
            if args.part == "probit":
                return 0
            raise StudyError(f"{study_path} is missing; python3 -m phetile.studies.noise writes it")
        write(report(record, load(probit_path), command), args.out)
    except (StudyError, noise.NoiseError, SimulationError) as error:
        print(f"noise study: {error}", file=sys.stderr)
        return 1
    return 1 if args.part == "table" and failed(record) else 0


if __name__ == "__main__":
    sys.exit(main())
