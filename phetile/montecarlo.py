"""Report of the comparator's Monte Carlo runs of signoff sim, with confidence intervals and histograms."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from html import escape
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "double_tail_comparator.toml"
PICTURES = Path("runs") / "montecarlo"

# the figure that each testbench prints once a sample
BENCHES = {"offset": "input_mv", "yield": "resolved"}
UNITS = {"offset": " mV", "yield": ""}

CONFIDENCE = 0.95
TOLERANCE = 1e-6
EPSILON = 1e-15

RUN = re.compile(r"(?P<corner>[A-Za-z0-9_]+?)_vdd_(?P<vdd>\d+(?:\.\d+)?)_sample_(?P<sample>\d+)")
SEED = re.compile(r"^\.option\s+seed=(\d+)\b", re.IGNORECASE | re.MULTILINE)
WHERE = re.compile(r"(?P<corner>\S+) vdd=(?P<vdd>\S+), (?P<statistic>\S+) of (?P<count>\d+) samples")

# ngspice's last line after a normal end of the control block, and after quit
NORMAL_END = "Note: Simulation executed from .control section"
QUIT_END = re.compile(r"ngspice-\d+ done")
ERROR = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small")
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+\S+.*failed!|^\w+ *= +failed *$")


class ReadError(RuntimeError):
    pass


# distributions

def regularized_gamma(a, x):
    """Lower regularized incomplete gamma function P(a, x)."""
    if x <= 0:
        return 0.0
    scale = math.exp(-x + a * math.log(x) - math.lgamma(a))
    if x < a + 1:
        term = total = 1.0 / a
        denominator = a
        while abs(term) > abs(total) * EPSILON:
            denominator += 1
            term *= x / denominator
            total += term
        return total * scale

    # continued fraction for the upper function, by the modified Lentz method
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    upper = d
    for index in range(1, 100000):
        coefficient = -index * (index - a)
        b += 2
        d = coefficient * d + b
        d = 1 / (d if abs(d) > tiny else tiny)
        c = b + coefficient / c
        c = c if abs(c) > tiny else tiny
        upper *= d * c
        if abs(d * c - 1) < EPSILON:
            break
    return 1 - scale * upper


def beta_fraction(x, a, b):
    tiny = 1e-300

    def clamp(value):
        return value if abs(value) > tiny else tiny

    c = 1.0
    d = 1 / clamp(1 - (a + b) * x / (a + 1))
    total = d
    for m in range(1, 100000):
        even = m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m))
        d = 1 / clamp(1 + even * d)
        c = clamp(1 + even / c)
        total *= d * c
        odd = -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1))
        d = 1 / clamp(1 + odd * d)
        c = clamp(1 + odd / c)
        total *= d * c
        if abs(d * c - 1) < EPSILON:
            break
    return total


def regularized_beta(x, a, b):
    """Regularized incomplete beta function I_x(a, b)."""
    if x <= 0:
        return 0.0
    if x >= 1:
        return 1.0
    front = math.exp(math.lgamma(a + b) - math.lgamma(a) - math.lgamma(b) + a * math.log(x) + b * math.log1p(-x))
    if x < (a + 1) / (a + b + 2):
        return front * beta_fraction(x, a, b) / a
    return 1 - front * beta_fraction(1 - x, b, a) / b


def bisect(function, target, low, high):
    """The argument at which a rising function reaches target."""
    for _ in range(400):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def chi_square_quantile(probability, freedom):
    def cdf(x):
        return regularized_gamma(freedom / 2, x / 2)

    high = freedom + 10 * math.sqrt(2 * freedom) + 10
    while cdf(high) < probability:
        high *= 2
    return bisect(cdf, probability, 0.0, high)


def beta_quantile(probability, a, b):
    return bisect(lambda x: regularized_beta(x, a, b), probability, 0.0, 1.0)


# statistics

def mean(values):
    return math.fsum(values) / len(values)


def sigma(values):
    """Sample standard deviation, with n - 1 in the denominator."""
    if len(values) < 2:
        raise ValueError("a standard deviation needs two values or more")
    centre = mean(values)
    return math.sqrt(math.fsum((value - centre) ** 2 for value in values) / (len(values) - 1))


def sigma_interval(estimate, count, confidence=CONFIDENCE):
    tail = (1 - confidence) / 2
    freedom = count - 1
    return (estimate * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
            estimate * math.sqrt(freedom / chi_square_quantile(tail, freedom)))


def clopper_pearson(successes, count, confidence=CONFIDENCE):
    tail = (1 - confidence) / 2
    low = 0.0 if successes == 0 else beta_quantile(tail, successes, count - successes + 1)
    high = 1.0 if successes == count else beta_quantile(1 - tail, successes + 1, count - successes)
    return low, high


def lower_bound(successes, count, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson lower bound."""
    return 0.0 if successes == 0 else beta_quantile(1 - confidence, successes, count - successes + 1)


STATISTICS = {"mean": mean, "sigma": sigma}


# judging

def within(value, low=None, high=None):
    return (low is None or value >= low) and (high is None or value <= high)


def agrees(own, theirs, tolerance=TOLERANCE):
    return math.isclose(own, theirs, rel_tol=tolerance, abs_tol=0.0)


def least(samples):
    return min(samples, key=lambda sample: sample.value)


def greatest(samples):
    return max(samples, key=lambda sample: sample.value)


# runs

@dataclass
class Sample:
    seed: int
    value: float | None
    failure: str | None = None


@dataclass
class Group:
    bench: str
    corner: str
    vdd: str
    samples: list = field(default_factory=list)

    @property
    def good(self):
        return [sample for sample in self.samples if sample.failure is None]

    @property
    def failed(self):
        return [sample for sample in self.samples if sample.failure is not None]

    @property
    def values(self):
        return [sample.value for sample in self.good]

    @property
    def seeds(self):
        return [sample.seed for sample in self.samples]

    def where(self, statistic):
        return f"{self.corner} vdd={self.vdd}, {statistic} of {len(self.samples)} samples"

    def statistic(self, name):
        values = self.values
        if len(values) < (2 if name == "sigma" else 1):
            return None
        return STATISTICS[name](values)


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise ReadError(f"cannot read {path}: {error.strerror or error}") from None


def figure_value(text, bench, log):
    """The figure as printed, or None when the log holds no line for it."""
    figure = BENCHES[bench]
    found = re.findall(rf"^\s*{figure}\s*=(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        return None
    if len(found) > 1:
        raise ReadError(f"{log} prints {figure} {len(found)} times")
    try:
        value = float(found[0].strip())
    except ValueError:
        raise ReadError(f"{log}: '{figure} ={found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise ReadError(f"{log}: {figure} is {found[0].strip()}, not a finite number")
    if bench == "yield" and value not in (0.0, 1.0):
        raise ReadError(f"{log}: {figure} is {found[0].strip()}, neither 0 nor 1")
    return value


def failure_of(text, bench, log):
    """Why ngspice failed the run, or None for a good run."""
    lines = [line.rstrip() for line in text.splitlines()]
    ending = next((line.strip() for line in reversed(lines) if line.strip()), "")
    stopped = QUIT_END.fullmatch(ending) is not None
    if not stopped and ending != NORMAL_END:
        raise ReadError(f"{log} ends before ngspice finished (last line: {ending[:80]!r})")

    # the logs keep no exit status, and both testbenches quit only to fail a sample
    reasons = [line.strip() for line in lines if ERROR.search(line) or FAILED_MEASURE.search(line)]
    if stopped:
        reasons += [line.strip() for line in lines if line.startswith(f"{bench}: ")] or ["ngspice quit"]
    return reasons[0] if reasons else None


def read_run(folder, bench):
    match = RUN.fullmatch(folder.name)
    if not match or not folder.is_dir():
        raise ReadError(f"{folder}: not a run folder named CORNER_vdd_VDD_sample_SEED")
    log, deck = folder / "run.log", folder / "run.sp"
    seeds = SEED.findall(read_text(deck))
    if len(seeds) != 1:
        raise ReadError(f"{deck} holds {len(seeds)} '.option seed=' lines, not one")
    if int(seeds[0]) != int(match["sample"]):
        raise ReadError(f"{deck} has seed {seeds[0]}, but its folder is sample {match['sample']}")

    text = read_text(log)
    failure = failure_of(text, bench, log)
    try:
        value = figure_value(text, bench, log)
    except ReadError:
        # a failed run's figure is never used, so a garbled one does not stop the report
        if failure is None:
            raise
        value = None
    if value is None and failure is None:
        raise ReadError(f"{log} holds no line '{BENCHES[bench]} = number'")
    return match["corner"], match["vdd"], Sample(int(seeds[0]), value, failure)


def read_bench(folder, bench, corners=()):
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise ReadError(f"{runs} is missing")
    groups = {}
    for run in sorted(runs.iterdir()):
        corner, vdd, sample = read_run(run, bench)
        groups.setdefault((corner, vdd), Group(bench, corner, vdd)).samples.append(sample)
    if not groups:
        raise ReadError(f"{runs} holds no runs")

    # one command draws the same seeds at every corner and supply
    found = list(groups.values())
    for group in found:
        group.samples.sort(key=lambda sample: sample.seed)
    seeds = [seed for group in found for seed in group.seeds]
    expected = list(range(min(seeds), max(seeds) + 1))
    for group in found:
        if group.seeds != expected:
            missing = sorted(set(expected) - set(group.seeds))
            raise ReadError(f"{runs}: {group.corner} at {group.vdd} V has seeds {seed_ranges(group.seeds)}, "
                            f"not {seed_ranges(expected)}" + (f" (missing {seed_ranges(missing)})" if missing else ""))
    names = {group.corner for group in found}
    supplies = {group.vdd for group in found}
    if len(found) != len(names) * len(supplies):
        raise ReadError(f"{runs} does not hold every corner at every supply")

    order = list(corners)
    return sorted(found, key=lambda group: (order.index(group.corner) if group.corner in order else len(order),
                                            group.corner, float(group.vdd)))


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReadError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReadError(f"{path} lacks the columns row, where and value")
        rows = []
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ReadError(f"{path}, line {line}: value {entry['value']!r} is not a number") from None
            match = WHERE.fullmatch(entry["where"] or "")
            if not match:
                raise ReadError(f"{path}, line {line}: cannot read where {entry['where']!r}")
            if match["statistic"] not in STATISTICS:
                raise ReadError(f"{path}, line {line}: no own figure to compare with the {match['statistic']}")
            rows.append((entry["row"], entry["where"], value))
    return rows


# configuration

@dataclass
class Limit:
    name: str
    statistic: str
    low: float | None
    high: float | None


def read_config(path=CONFIG):
    """Corner names in their order, and the limits on each testbench's figure."""
    path = Path(path)
    tables = []
    try:
        with open(path, "rb") as handle:
            tables.append(tomllib.load(handle))
        includes = tables[0].get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            with open(ROOT / include, "rb") as handle:
                tables.append(tomllib.load(handle))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReadError(f"cannot read the configuration {path}: {error}") from None

    corners = [entry["name"] for table in tables for entry in table.get("corner", []) if "name" in entry]
    limits = {bench: [] for bench in BENCHES}
    for table in tables:
        for entry in table.get("spec", []):
            bench, _, figure = str(entry.get("figure", "")).partition(".")
            if BENCHES.get(bench) != figure:
                continue
            statistic = entry.get("statistic", "worst")
            if statistic not in STATISTICS:
                raise ReadError(f"{path}: row {entry.get('name')} takes the {statistic}, which is not judged here")
            limits[bench].append(Limit(entry.get("name", "?"), statistic, entry.get("min"), entry.get("max")))
    return corners, limits


# checks against signoff

@dataclass
class Comparison:
    row: str
    where: str
    own: float | None
    theirs: float

    @property
    def difference(self):
        return None if self.own is None else self.own - self.theirs

    @property
    def agrees(self):
        return self.own is not None and agrees(self.own, self.theirs)


def compare(groups, rows):
    """Own figures beside signoff's, and the disagreements found, each as a sentence."""
    places = {group.where(statistic): (group, statistic) for group in groups for statistic in STATISTICS}
    comparisons, problems = [], []
    failed = sum(len(group.failed) for group in groups)
    bench = groups[0].bench
    if rows and failed:
        problems.append(f"values.csv of {bench} holds figures, although {failed} runs read as failed")
    if not rows and not failed:
        problems.append(f"values.csv of {bench} holds no figures, although every run reads as good, "
                        f"so signoff failed a run for a reason that its log does not show")

    for name, where, value in rows:
        if where not in places:
            problems.append(f"values.csv of {bench} holds {name} at '{where}', which matches no group of runs")
            continue
        group, statistic = places[where]
        comparison = Comparison(name, where, group.statistic(statistic), value)
        comparisons.append(comparison)
        if not comparison.agrees:
            problems.append(f"{name} at '{where}' is {value!r} in values.csv, but {comparison.own!r} from the logs")

    statistics = {}
    for name, where, _ in rows:
        statistics.setdefault(name, WHERE.fullmatch(where)["statistic"])
    seen = {(comparison.row, comparison.where) for comparison in comparisons}
    for name, statistic in statistics.items():
        for group in groups:
            if (name, group.where(statistic)) not in seen:
                problems.append(f"values.csv of {bench} has no {name} at '{group.where(statistic)}'")
    return comparisons, problems


def status(group, limits):
    if group.failed:
        return f"failed ({len(group.failed)} samples)"
    missed = []
    for limit in limits:
        value = group.statistic(limit.statistic)
        if value is None:
            return "no value"
        if not within(value, limit.low, limit.high):
            missed.append(limit.name)
    return f"missed ({', '.join(missed)})" if missed else "met"


# histogram

def nice_step(span, count):
    """The smallest of 1, 2 or 5 times a power of ten that splits span into at most count parts."""
    if span <= 0:
        return 1.0
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    return next(factor * power for factor in (1, 2, 5, 10) if factor * power >= raw * (1 - 1e-12))


def bins(values):
    """Bin width, first edge and counts; each bin holds its lower edge."""
    low, high = min(values), max(values)
    width = nice_step(high - low, max(1.0, math.sqrt(len(values))))
    first = math.floor(low / width) * width
    counts = [0] * (int((high - first) // width) + 1)
    for value in values:
        counts[min(int((value - first) // width), len(counts) - 1)] += 1
    return width, first, counts


def histogram(values, title, label):
    width, height = 480, 300
    left, right, top, bottom = 56, 16, 36, 52
    plot_width, plot_height = width - left - right, height - top - bottom
    step, first, counts = bins(values)
    last = first + step * len(counts)
    ceiling = max(counts)
    count_step = max(1, int(nice_step(ceiling, 5)))
    ceiling = math.ceil(ceiling / count_step) * count_step

    def x(value):
        return left + (value - first) / (last - first) * plot_width

    def y(count):
        return top + plot_height * (1 - count / ceiling)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="11">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{width / 2:.1f}" y="20" text-anchor="middle" font-size="13">{escape(title)}</text>']

    # bars
    for index, count in enumerate(counts):
        if count:
            left_edge, right_edge = x(first + index * step), x(first + (index + 1) * step)
            parts.append(f'<rect x="{left_edge:.2f}" y="{y(count):.2f}" width="{right_edge - left_edge:.2f}" '
                         f'height="{y(0) - y(count):.2f}" fill="#4a78b0" stroke="white" stroke-width="0.5"/>')

    # axes and ticks
    base = top + plot_height
    parts.append(f'<line x1="{left}" y1="{top}" x2="{left}" y2="{base}" stroke="black"/>')
    parts.append(f'<line x1="{left}" y1="{base}" x2="{left + plot_width}" y2="{base}" stroke="black"/>')
    tick = nice_step(last - first, 8)
    value = math.ceil(first / tick - 1e-9) * tick
    while value <= last + tick * 1e-9:
        position = x(value)
        parts.append(f'<line x1="{position:.2f}" y1="{base}" x2="{position:.2f}" y2="{base + 4}" stroke="black"/>')
        parts.append(f'<text x="{position:.2f}" y="{base + 16}" text-anchor="middle">{value:g}</text>')
        value += tick
    for count in range(0, ceiling + 1, count_step):
        position = y(count)
        parts.append(f'<line x1="{left - 4}" y1="{position:.2f}" x2="{left}" y2="{position:.2f}" stroke="black"/>')
        parts.append(f'<text x="{left - 7}" y="{position + 4:.2f}" text-anchor="end">{count}</text>')
    parts.append(f'<text x="{left + plot_width / 2:.1f}" y="{height - 12}" text-anchor="middle">{escape(label)}</text>')
    parts.append(f'<text transform="translate(16 {top + plot_height / 2:.1f}) rotate(-90)" '
                 f'text-anchor="middle">samples</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def picture_name(group):
    return f"{group.bench}_{group.corner}_vdd_{group.vdd}.svg"


# report

def seed_ranges(seeds):
    spans = []
    for seed in sorted(seeds):
        if spans and seed == spans[-1][1] + 1:
            spans[-1][1] = seed
        else:
            spans.append([seed, seed])
    return ", ".join(str(first) if first == last else f"{first}-{last}" for first, last in spans) or "none"


def rebuilt_command(config, folder, bench, groups, schematic=False):
    corners = ",".join(dict.fromkeys(group.corner for group in groups))
    supplies = ",".join(sorted({group.vdd for group in groups}, key=float))
    seeds = groups[0].seeds
    # signoff numbers the samples of --seed S from S * 10000 + 1
    base = (seeds[0] - 1) // 10000
    try:
        config = Path(config).resolve().relative_to(Path.cwd())
    except ValueError:
        pass
    return (f"signoff sim {config} {bench} --corner {corners} --at vdd={supplies} --samples {len(seeds)}"
            + (f" --seed {base}" if base else "") + (" --schematic" if schematic else "")
            + f" --out {Path(folder) / bench}")


def milli(value):
    return "-" if value is None else f"{value:.3f}"


def offset_lines(groups, limits):
    lines = ["| Corner | VDD (V) | Seeds | Samples | Failed | Mean (mV) | Sigma (mV) | Sigma, 95 % interval (mV) "
             "| Least (mV) | Greatest (mV) | Status |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for group in groups:
        good = group.good
        estimate = group.statistic("sigma")
        interval = "-"
        if estimate is not None:
            low, high = sigma_interval(estimate, len(good))
            interval = f"{low:.3f} to {high:.3f}"
        extremes = ["-", "-"]
        if good:
            extremes = [f"{pick(good).value:.3f} (seed {pick(good).seed})" for pick in (least, greatest)]
        lines.append(f"| {group.corner} | {group.vdd} | {seed_ranges(group.seeds)} | {len(group.samples)} "
                     f"| {len(group.failed)} | {milli(group.statistic('mean'))} | {milli(estimate)} | {interval} "
                     f"| {extremes[0]} | {extremes[1]} | {status(group, limits)} |")
    return lines


def yield_lines(groups, limits):
    lines = ["| Corner | VDD (V) | Seeds | Samples | Failed | Resolved | Fraction | 95 % interval "
             "| 95 % lower bound | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for group in groups:
        count = len(group.good)
        resolved = sum(1 for value in group.values if value == 1.0)
        figures = ["-", "-", "-"]
        if count:
            low, high = clopper_pearson(resolved, count)
            figures = [f"{resolved / count:.4f}", f"{low:.4f} to {high:.4f}", f"{lower_bound(resolved, count):.4f}"]
        lines.append(f"| {group.corner} | {group.vdd} | {seed_ranges(group.seeds)} | {len(group.samples)} "
                     f"| {len(group.failed)} | {resolved} of {count} | " + " | ".join(figures)
                     + f" | {status(group, limits)} |")
    return lines


def limit_text(limit, unit):
    bounds = []
    if limit.low is not None:
        bounds.append(f"at least {limit.low:g}")
    if limit.high is not None:
        bounds.append(f"at most {limit.high:g}")
    return f"| {limit.name} | {limit.statistic} | {' and '.join(bounds)}{unit} |"


def comparison_lines(comparisons, groups):
    if not comparisons:
        failed = sum(len(group.failed) for group in groups)
        reason = f", because {failed} samples failed" if failed else ""
        return [f"signoff wrote no {groups[0].bench} figures to values.csv{reason}, so there is nothing to compare."]
    lines = ["| Row | Where | From the logs | values.csv | Difference | Agrees |", "|---|---|---|---|---|---|"]
    for comparison in comparisons:
        own = "-" if comparison.own is None else f"{comparison.own:.9g}"
        difference = "-" if comparison.difference is None else f"{comparison.difference:.1e}"
        lines.append(f"| {comparison.row} | {comparison.where} | {own} | {comparison.theirs:.9g} | {difference} "
                     f"| {'yes' if comparison.agrees else 'no'} |")
    return lines


def failed_lines(benches):
    rows = {}
    for bench, groups in benches.items():
        for group in groups:
            for sample in group.failed:
                rows.setdefault((bench, group.corner, group.vdd, sample.failure), []).append(sample.seed)
    if not rows:
        return ["No sample failed."]
    lines = ["| Testbench | Corner | VDD (V) | Failed | Seeds | Reason |", "|---|---|---|---|---|---|"]
    for (bench, corner, vdd, reason), seeds in rows.items():
        lines.append(f"| {bench} | {corner} | {vdd} | {len(seeds)} | {seed_ranges(seeds)} "
                     f"| {reason.replace('|', chr(92) + '|')} |")
    return lines


def netlist_kind(folder):
    """Which netlist a signoff sim run simulated, from the netlist it left in its folder."""
    netlists = Path(folder) / "netlists"
    if (netlists / "double_tail_comparator.schematic.spice").is_file():
        return "schematic"
    path = netlists / "double_tail_comparator.spice"
    try:
        first = path.read_text().split("\n", 1)[0]
    except OSError:
        return None
    if "extracted by Magic" not in first:
        raise ReadError(f"{path} is neither the schematic nor an extraction by Magic")
    return "extracted netlist"


def netlist_sentence(kinds):
    known = set(kinds.values())
    if known == {"schematic"}:
        return "the comparator's schematic"
    if known == {"extracted netlist"}:
        return "the comparator's extracted netlist from its sign-off layout"
    return ("a netlist of the comparator that the run folders do not name ("
            + ", ".join(f"{bench}: {kind or 'no netlist kept'}" for bench, kind in kinds.items()) + ")")


def report(benches, comparisons, limits, commands, writer, pictures, kinds=None):
    offset, chances = benches["offset"], benches["yield"]
    simulated = netlist_sentence(kinds or {bench: None for bench in benches})
    parts = [f"<!-- written by {writer}; edit the generator, not this file -->", "",
             "# Monte Carlo of the double-tail comparator", "",
             f"Each sample is one ngspice run of {simulated} with the PDK's mismatch models, drawn from "
             "the seed that signoff gives the run. The same seeds are drawn at every corner and supply of a testbench. "
             "The runs were made by these commands, as rebuilt from their folders:", "", "```", *commands.values(),
             "```", "",
             "A run that failed fails its row, as signoff judges it, and its figure is left out of the statistics. "
             "The status of a group compares its own estimate with the limits below, which signoff applies at every "
             "corner and supply of these commands. The figures in values.csv are signoff's own, and they must agree "
             f"with those from the logs to {TOLERANCE:g} relative.", ""]

    parts += ["## Input offset", "",
              "The offset of a sample is the centre of the testbench's final bisection bracket (`input_mv`). Sigma "
              "is the sample standard deviation, and its interval follows from the chi-square distribution with "
              "n - 1 degrees of freedom, where n counts the good samples.", "",
              "| Row | Statistic | Limit |", "|---|---|---|",
              *(limit_text(limit, UNITS["offset"]) for limit in limits["offset"]), "",
              *offset_lines(offset, limits["offset"]), "",
              "Figures from the logs beside those in signoff's values.csv:", "",
              *comparison_lines(comparisons["offset"], offset), ""]
    parts += ["The histograms show the good samples of each group.", ""]
    parts += [f"![offset at {group.corner}, {group.vdd} V]({pictures.name}/{picture_name(group)})" for group in offset
              if group.good]

    parts += ["", "## Yield", "",
              "A sample counts as resolved when the testbench prints `resolved = 1`. The interval is the two-sided "
              "Clopper-Pearson interval, and the lower bound is the one-sided Clopper-Pearson bound.", "",
              "| Row | Statistic | Limit |", "|---|---|---|",
              *(limit_text(limit, UNITS["yield"]) for limit in limits["yield"]), "",
              *yield_lines(chances, limits["yield"]), "",
              "Figures from the logs beside those in signoff's values.csv:", "",
              *comparison_lines(comparisons["yield"], chances), ""]

    parts += ["## Failed samples", "",
              "The logs keep no exit status. A run counts as failed when its log shows an ngspice error or a failed "
              "measure, or ends with quit, because both testbenches quit only to fail a sample (the offset search "
              "exits with status 1). The reason is the error or the testbench's own message.", "",
              *failed_lines(benches)]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.montecarlo")
    parser.add_argument("folder", type=Path, help="the folder that holds offset/ and yield/ of signoff sim")
    parser.add_argument("--pictures", type=Path, default=PICTURES, help="folder for the offset histograms")
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    writer = " ".join(["python3 -m phetile.montecarlo", *(sys.argv[1:] if argv is None else argv)])

    try:
        if not args.folder.is_dir():
            raise ReadError(f"{args.folder} is missing")
        corners, limits = read_config(args.config)
        benches, comparisons, commands, kinds, problems = {}, {}, {}, {}, []
        for bench in BENCHES:
            groups = read_bench(args.folder / bench, bench, corners)
            rows = read_values(args.folder / bench)
            benches[bench] = groups
            comparisons[bench], found = compare(groups, rows)
            problems += found
            kinds[bench] = netlist_kind(args.folder / bench)
            commands[bench] = rebuilt_command(args.config, args.folder, bench, groups, kinds[bench] == "schematic")
    except ReadError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    args.pictures.mkdir(parents=True, exist_ok=True)
    for group in benches["offset"]:
        if group.good:
            title = f"offset at {group.corner}, {group.vdd} V, {len(group.good)} samples"
            (args.pictures / picture_name(group)).write_text(histogram(group.values, title, "input offset (mV)"))

    print(report(benches, comparisons, limits, commands, writer, args.pictures, kinds), end="")
    for problem in problems:
        print(f"montecarlo: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
