"""The comparator's rows on its schematic and on its extracted netlist, side by side, with a picture of the layout."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from .. import montecarlo, ngspice, wiring
from ..checks import wiring_budget
from . import extraction_budget, sizing

RUN = re.compile(r"(?P<corner>[A-Za-z0-9_]+?)_vdd_(?P<vdd>\d+(?:\.\d+)?)(?:_sample_(?P<sample>\d+))?")
FIGURES = {"decision": "time_ns", "energy": "per_comparison_fj", "offset": "input_mv", "yield": "resolved"}
UNITS = {"decision": "ns", "energy": "fJ", "offset": "mV", "yield": ""}
SIGNOFF = Path("build") / "signoff" / "double_tail_comparator"
SCHEMATIC = Path("build") / "schematic_sim"
SCHEMATIC_NOISE = Path("build") / "schematic_noise"
PICTURE = Path("runs") / "comparator_layout.png"
LONG_CORNER = "ss_cold"


class ReportError(RuntimeError):
    pass


def read_run(folder, bench):
    """Corner, supply, sample and the figures of one run, or the reason it failed."""
    match = RUN.fullmatch(folder.name)
    if not match:
        raise ReportError(f"{folder}: not a run folder named CORNER_vdd_VDD[_sample_N]")
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {folder / 'run.log'}: {error.strerror or error}") from None
    try:
        failure = montecarlo.failure_of(text, bench, folder / "run.log")
    except montecarlo.ReadError as error:
        raise ReportError(str(error)) from None
    values = ngspice.figures(text).get(FIGURES[bench], [])
    if failure is None and not values:
        raise ReportError(f"{folder / 'run.log'} holds no line '{FIGURES[bench]} = number'")
    return match["corner"], match["vdd"], match["sample"], (None if failure else values), failure


def read_bench(folder, bench):
    """Runs of one bench grouped by corner and supply: {(corner, vdd): [(sample, values, failure)]}."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise ReportError(f"{runs} is missing")
    groups = {}
    for run in sorted(runs.iterdir()):
        corner, vdd, sample, values, failure = read_run(run, bench)
        groups.setdefault((corner, vdd), []).append((sample, values, failure))
    if not groups:
        raise ReportError(f"{runs} holds no runs")
    return groups


NOISE_FIGURE = re.compile(r"^input_mv = (\S+)$", re.M)


def read_noise(folder):
    """The noise bench's figure or the reason it gave none, by corner and supply."""
    runs = Path(folder) / "spec" / "noise"
    if not runs.is_dir():
        raise ReportError(f"{runs} is missing")
    found = {}
    for run in sorted(runs.iterdir()):
        match = RUN.fullmatch(run.name)
        if not match:
            raise ReportError(f"{run}: not a run folder named CORNER_vdd_VDD")
        try:
            text = (run / "command.log").read_text(errors="replace")
        except OSError as error:
            raise ReportError(f"cannot read {run / 'command.log'}: {error.strerror or error}") from None
        figures = NOISE_FIGURE.findall(text)
        reasons = [line.strip() for line in text.splitlines() if line.startswith("noise:")]
        if figures:
            found[(match["corner"], match["vdd"])] = f"{float(figures[-1]):.3f} mV"
        elif reasons:
            found[(match["corner"], match["vdd"])] = f"no value: {reasons[-1]}"
        else:
            raise ReportError(f"{run / 'command.log'} holds neither 'input_mv = number' nor a 'noise:' reason")
    if not found:
        raise ReportError(f"{runs} holds no runs")
    return found


def describe(bench, runs):
    """One table cell for a group of runs."""
    good = [values for _, values, failure in runs if failure is None]
    failed = [failure for _, _, failure in runs if failure is not None]
    unit = UNITS[bench]
    if bench in ("decision", "energy"):
        if failed:
            return f"no value: {failed[0]}"
        return ", ".join(f"{value:.2f}" for value in good[0]) + f" {unit}"
    values = [values[0] for values in good]
    parts = []
    if bench == "offset" and len(values) > 1:
        parts.append(f"sigma {montecarlo.sigma(values):.2f} {unit}, mean {montecarlo.mean(values):.2f} {unit} "
                     f"over {len(values)}")
    if bench == "yield" and values:
        parts.append(f"{sum(values):.0f} of {len(values)} resolved ({montecarlo.mean(values):.3f})")
    if failed:
        parts.append(f"{len(failed)} of {len(runs)} failed ({failed[0]})")
    return ", ".join(parts) or "no value"


def long_decision(netlist, folder, corner=LONG_CORNER):
    """Decision times at 1.08 V with the sizing study's 20 ns evaluation, on one netlist."""
    body = sizing.stretched(ngspice.bench_body("decision"))
    deck = ngspice.header(ngspice.corners()[corner], sizing.DECISION_VDD) + netlist + body
    return ngspice.simulate(deck, folder, ["time_ns"])["time_ns"]


def extracted_netlist(folder):
    path = Path(folder) / "netlists" / "double_tail_comparator.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror or error}") from None
    return extraction_budget.subcircuit(text)


def fresh(signoff, gds):
    """The sign-off run must be younger than the layout it reports on."""
    report_path, layout = Path(signoff) / "report.json", Path(gds)
    for path in (report_path, layout):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    if layout.stat().st_mtime > report_path.stat().st_mtime:
        raise ReportError(f"{layout} is newer than {report_path}: run make signoff again")


def area(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        return report["figures"]["double_tail_comparator.area_um2"]
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"{path} gives no area of double_tail_comparator ({error})") from None


def picture(gds, path):
    """The layout as drawn, every drawn layer in its own colour, from KLayout."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    colours = {(64, 20): 0x88ff88, (65, 20): 0x00aa00, (65, 44): 0x008888, (66, 20): 0xff0000,
               (67, 20): 0x8888ff, (68, 20): 0x0000ff, (69, 20): 0xff00ff, (70, 20): 0x00ffff}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in colours or key in ((68, 5), (69, 5), (70, 5))
        if key in colours:
            properties.fill_color = properties.frame_color = colours[key]
            properties.dither_pattern = 2 if key == (64, 20) else 5
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(str(path), 800, 1000)


WIRED = ["dip", "din", "latp", "latn", "senp", "senn", "outp", "outn", "tail", "tail2", "clk", "clkb"]


def budget_table(path):
    """Each wired net's extracted wiring and its budget, and the drains' coupling to the tail."""
    pairs = wiring.couplings(path)
    sums = wiring.totals(pairs)
    missing = [net for net in WIRED if net not in sums]
    if missing:
        raise wiring.WiringError(f"{path} has no capacitance on {', '.join(missing)}")
    limits = wiring_budget.budgets()
    lines = ["| net | extracted (fF) | budget (fF) |", "|---|---|---|"]
    lines += [f"| `{net}` | {sums[net]:.3f} | {limits.get(net, 'none')} |" for net in WIRED]
    for (first, second), limit in wiring_budget.COUPLING_FF.items():
        value = pairs.get(tuple(sorted((first, second))), 0.0)
        lines.append(f"| `{first}` to `{second}` | {value:.3f} | {limit} |")
    return "\n".join(lines) + "\n"


def revision():
    """The checkout's commit, and whether the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                timeout=30, check=True).stdout.strip()
        # the report and its picture are being written, so they are left out
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":!runs/comparator_layout.md", ":!runs/comparator_layout.png"],
                                 capture_output=True, text=True, timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def worst(bench, groups):
    """The worst figure over the groups: the slowest decision, the largest energy or sigma, the least yield."""
    values = []
    for runs in groups.values():
        good = [values for _, values, failure in runs if failure is None]
        if bench in ("decision", "energy"):
            if len(good) != len(runs):
                return None
            values += [value for each in good for value in each]
        elif bench == "offset":
            values.append(montecarlo.sigma([each[0] for each in good]))
        else:
            values.append(montecarlo.mean([each[0] for each in good]) if good else 0.0)
    if not values:
        return None
    return min(values) if bench == "yield" else max(values)


def gap_rows(schematic, signoff):
    rows = []
    for bench, name in (("decision", "decision_time"), ("energy", "energy"), ("offset", "offset sigma"),
                        ("yield", "yield")):
        first, second = worst(bench, schematic.get(bench, {})), worst(bench, signoff.get(bench, {}))
        rows.append((name, first, second, "" if bench == "yield" else UNITS[bench]))
    return rows


def expected(budgets, corner, vdd):
    entry = budgets.get(f"{corner}_vdd_{float(vdd):g}")
    return f"{entry['total_mv']:.2f} mV" if entry else "not run"


def group_table(budgets, floor_mv=0.3):
    """The budget's larger terms: each group pair's sigma in mV at every corner and supply."""
    keys = sorted(budgets, key=lambda key: (float(key.rsplit("_", 1)[1]), key))
    groups = sorted({group for key in keys for group, row in budgets[key]["rows"].items()
                     if row["sigma_mv"] >= floor_mv})
    lines = [f"The budget's terms of {floor_mv:g} mV or more, in mV, each row a group and its mirror image, named by "
             f"the first of the two in alphabetical order (A holds both halves of the input pair).", "",
             "| group | " + " | ".join(key.replace("_vdd_", " at ") + " V" for key in keys) + " |",
             "|---|" + "---|" * len(keys)]
    for group in groups:
        cells = [f"{budgets[key]['rows'][group]['sigma_mv']:.2f}" if group in budgets[key]["rows"] else "none"
                 for key in keys]
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    return lines + [""]


def report(signoff, schematic, long_times, area_um2, picture_path, command, wiring_table="", tree="this tree",
           noise=None, budgets=None):
    lines = [f"<!-- written by {command}; edit the generator, not this file -->", "",
             "# Double-tail comparator, laid out", "",
             f"![layout of double_tail_comparator]({picture_path.name})", "",
             f"The comparator is drawn at the sizing study's point `{sizing.CHOSEN}`, the default of `Sizes`: "
             f"topology `direct`, with the input pair in facing rows. This report was "
             f"written at {tree}, from the runs that the commands below left in `build/`.", "",
             f"The block's bounding box, guard ring included, is {area_um2:.1f} um2 (signoff's "
             f"`double_tail_comparator.area_um2`). The extracted column is the last `signoff run "
             f"signoff/double_tail_comparator.toml` (`{SIGNOFF}`), the schematic column `signoff sim "
             f"signoff/double_tail_comparator.toml decision energy offset yield --schematic --out {SCHEMATIC}`. "
             f"Both run the same benches at the same corners and seeds, and a failed run is given with the "
             f"first reason its log states.", ""]
    for bench in ("decision", "energy", "offset", "yield"):
        own, theirs = schematic.get(bench, {}), signoff.get(bench, {})
        keys = sorted(set(own) | set(theirs), key=lambda key: (float(key[1]), key[0]))
        lines += [f"## {bench}", ""]
        budgeted = bench == "offset" and budgets is not None
        if budgeted:
            lines += [f"The expected sigma is the sizing study's sensitivity budget run on the extracted netlist "
                      f"(`python3 -m phetile.studies.extraction_budget`, `{extraction_budget.OUT}`). Each group's "
                      f"threshold is shifted by {extraction_budget.SHIFT * 1000:g} mV either way on every extracted "
                      f"finger that stands for it, and the sensitivities are weighted by the kit's mismatch "
                      f"coefficients. It is a second estimate of the 40-sample sigma beside it, from no random "
                      f"draw.", "", "| corner | VDD (V) | schematic | extracted | expected from the budget |",
                      "|---|---|---|---|---|"]
        else:
            lines += ["| corner | VDD (V) | schematic | extracted |", "|---|---|---|---|"]
        for key in keys:
            cells = [describe(bench, group[key]) if key in group else "not run" for group in (own, theirs)]
            if budgeted:
                cells.append(expected(budgets, *key))
            lines.append(f"| {key[0]} | {key[1]} | " + " | ".join(cells) + " |")
        lines.append("")
        if budgeted:
            lines += group_table(budgets)
    if noise is not None:
        own, theirs = noise
        keys = sorted(set(own) | set(theirs), key=lambda key: (float(key[1]), key[0]))
        lines += ["## noise", "", f"The noise bench (`python3 -m phetile.noise`) on the schematic "
                  f"(`signoff sim signoff/double_tail_comparator.toml noise --schematic --out {SCHEMATIC_NOISE}`) "
                  f"and in the sign-off run.", "", "| corner | VDD (V) | schematic | extracted |", "|---|---|---|---|"]
        for key in keys:
            lines.append(f"| {key[0]} | {key[1]} | {own.get(key, 'not run')} | {theirs.get(key, 'not run')} |")
        lines.append("")
    lines += [f"With the sizing study's 20 ns evaluation (`sizing.stretched`), the extracted netlist decides 1 mV "
              f"at {LONG_CORNER} and {sizing.DECISION_VDD} V in "
              + " and ".join(f"{value:.2f}" for value in long_times) + " ns (+1 mV and -1 mV).", ""]
    gaps = gap_rows(schematic, signoff)
    if gaps:
        lines += ["## Gap between schematic and extraction", "",
                  "The worst figure of each row over its corners and supplies, as the two columns above give it. "
                  "The schematic carries no wiring at all, so each gap is the extracted wiring of the table below: "
                  "the drains' load slows the first stage and the latch's slows regeneration, which lengthens the "
                  "decision and the time that the tail currents flow, and so raises the energy. The two offset "
                  "columns draw their 40 samples on devices listed in another order, so part of the offset gap "
                  "is the draw.", "",
                  "| row | schematic | extracted | gap |", "|---|---|---|---|"]
        for name, first, second, unit in gaps:
            cells = [f"{value:.2f} {unit}".strip() if value is not None else "no value" for value in (first, second)]
            gap = f"{second - first:+.2f} {unit}".strip() if None not in (first, second) else "no value"
            lines.append(f"| {name} | {cells[0]} | {cells[1]} | {gap} |")
        lines.append("")
    if wiring_table:
        lines += ["## Wiring", "", "The coupling capacitors of the extracted netlist that the sign-off run simulated, "
                  "summed by net with `phetile.wiring`, beside the compact wiring model that the third sizing "
                  "attempt put on each net and that `make check-wiring` holds the extraction to.", "",
                  wiring_table.rstrip("\n")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.studies.comparator_layout")
    parser.add_argument("--signoff", default=str(SIGNOFF))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--schematic-noise", default=str(SCHEMATIC_NOISE))
    parser.add_argument("--gds", default="build/double_tail_comparator/double_tail_comparator.gds")
    parser.add_argument("--picture", default=str(PICTURE))
    parser.add_argument("--budget", default=str(extraction_budget.OUT))
    args = parser.parse_args(argv)
    command = "python3 -m phetile.studies.comparator_layout " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        fresh(args.signoff, args.gds)
        benches = ("decision", "energy", "offset", "yield")
        signoff = {bench: read_bench(args.signoff, bench) for bench in benches}
        schematic = {bench: read_bench(args.schematic, bench) for bench in benches}
        long_times = long_decision(extracted_netlist(args.signoff), Path("build") / "comparator_layout" / "long")
        area_um2 = area(args.signoff)
        wired = budget_table(Path(args.signoff) / "netlists" / "double_tail_comparator.spice")
        noise = (read_noise(args.schematic_noise), read_noise(args.signoff))
        budgets = extraction_budget.load(args.budget, Path(args.signoff) / "netlists" / "double_tail_comparator.spice")
        picture(args.gds, Path(args.picture))
    except (ReportError, ngspice.SimulationError, wiring.WiringError, extraction_budget.BudgetError) as error:
        print(f"comparator_layout: {error}", file=sys.stderr)
        return 1
    print(report(signoff, schematic, long_times, area_um2, Path(args.picture), command.strip(), wired, revision(),
                 noise, budgets["budgets"]), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
