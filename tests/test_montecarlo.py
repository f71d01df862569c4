import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from phetile import montecarlo
from phetile.montecarlo import Group, Limit, ReadError, Sample

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "montecarlo"
CONFIG = ROOT / "signoff" / "double_tail_comparator.toml"
GOOD_RUN = Path("offset/spec/offset/tt_vdd_1.0_sample_2")


def binomial_tail(successes, count, chance, upper):
    span = range(successes, count + 1) if upper else range(0, successes + 1)
    return math.fsum(math.comb(count, index) * chance ** index * (1 - chance) ** (count - index) for index in span)


def run(*args):
    return subprocess.run([sys.executable, "-m", "phetile.montecarlo", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASES / "complete", folder)
    return folder


# distributions

@pytest.mark.parametrize("probability, freedom, expected",
                         [(0.025, 39, 23.654), (0.975, 39, 58.120), (0.025, 499, 438.998), (0.975, 499, 562.790)])
def test_chi_square_quantiles(probability, freedom, expected):
    assert montecarlo.chi_square_quantile(probability, freedom) == pytest.approx(expected, rel=1e-3)


def test_clopper_pearson_bounds():
    assert montecarlo.clopper_pearson(0, 40) == pytest.approx((0.0, 1 - 0.025 ** (1 / 40)), rel=1e-3)
    assert montecarlo.clopper_pearson(40, 40) == pytest.approx((0.91190, 1.0), rel=1e-3)
    assert montecarlo.lower_bound(40, 40) == pytest.approx(0.92788, rel=1e-3)
    assert montecarlo.lower_bound(0, 40) == 0.0

    # the defining binomial tails, summed exactly
    low, high = montecarlo.clopper_pearson(475, 500)
    assert binomial_tail(475, 500, low, upper=True) == pytest.approx(0.025, rel=1e-3)
    assert binomial_tail(475, 500, high, upper=False) == pytest.approx(0.025, rel=1e-3)
    assert binomial_tail(475, 500, montecarlo.lower_bound(475, 500), upper=True) == pytest.approx(0.05, rel=1e-3)


# statistics

def test_mean_and_sigma_against_numpy():
    values = [6.201171875, -2.001953125, -3.466796875, -10.10742188, -3.564453125, 4.736328125]
    assert montecarlo.mean(values) == pytest.approx(numpy.mean(values), rel=1e-12)
    assert montecarlo.sigma(values) == pytest.approx(numpy.std(values, ddof=1), rel=1e-12)
    with pytest.raises(ValueError):
        montecarlo.sigma([1.0])


def test_sigma_interval():
    low, high = montecarlo.sigma_interval(2.0, 40)
    assert (low, high) == pytest.approx((2.0 * math.sqrt(39 / 58.120), 2.0 * math.sqrt(39 / 23.654)), rel=1e-3)


# judging

def test_limits_just_past():
    assert montecarlo.within(4.999, high=5.0)
    assert not montecarlo.within(5.001, high=5.0)
    assert montecarlo.within(-4.999, low=-5.0, high=5.0)
    assert not montecarlo.within(-5.001, low=-5.0, high=5.0)
    assert montecarlo.within(0.951, low=0.95)
    assert not montecarlo.within(0.949, low=0.95)


def test_agreement_just_past_the_tolerance():
    assert montecarlo.agrees(5.0 * (1 + 0.9e-6), 5.0)
    assert not montecarlo.agrees(5.0 * (1 + 1.1e-6), 5.0)
    assert not montecarlo.agrees(5.0, 5.0 * (1 + 1.1e-6))


def test_status_of_a_group():
    limits = [Limit("offset_sigma", "sigma", None, 5.0), Limit("offset_mean", "mean", -5.0, 5.0)]
    inside = Group("offset", "tt", "1.0", [Sample(1, -3.53), Sample(2, 3.53)])
    assert montecarlo.status(inside, limits) == "met"
    wide = Group("offset", "tt", "1.0", [Sample(1, -3.54), Sample(2, 3.54)])
    assert montecarlo.status(wide, limits) == "missed (offset_sigma)"
    shifted = Group("offset", "tt", "1.0", [Sample(1, 5.0), Sample(2, 5.02)])
    assert montecarlo.status(shifted, limits) == "missed (offset_mean)"
    broken = Group("offset", "tt", "1.0", [Sample(1, -4.0), Sample(2, 4.0), Sample(3, 9.0, "offset: undecided")])
    assert montecarlo.status(broken, limits) == "failed (1 samples)"


def test_least_and_greatest_in_either_order():
    low, high = Sample(7, -3.5), Sample(8, 2.25)
    assert montecarlo.least([low, high]).seed == montecarlo.least([high, low]).seed == 7
    assert montecarlo.greatest([low, high]).seed == montecarlo.greatest([high, low]).seed == 8


def test_histogram_bins_hold_every_value():
    values = [-2.0, -1.0, 0.0, 0.5, 1.0, 2.0]
    width, first, counts = montecarlo.bins(values)
    assert sum(counts) == len(values)
    assert first <= min(values) and max(values) < first + width * len(counts)
    assert montecarlo.bins([1.0, 1.0])[2] == [2]


# runs

def test_figures_agree_with_signoff_on_the_fixture():
    for bench, count in (("offset", 6), ("yield", 1)):
        groups = montecarlo.read_bench(CASES / "complete" / bench, bench, ["tt", "ff_hot"])
        comparisons, problems = montecarlo.compare(groups, montecarlo.read_values(CASES / "complete" / bench))
        assert problems == []
        assert len(comparisons) == count and all(comparison.agrees for comparison in comparisons)
    offset = montecarlo.read_bench(CASES / "complete" / "offset", "offset", ["tt", "ff_hot"])
    assert [(group.corner, group.seeds) for group in offset] == [("tt", [1, 2, 3]), ("ff_hot", [1, 2, 3])]


def test_failed_samples_are_listed_and_left_out():
    groups = montecarlo.read_bench(CASES / "failed" / "offset", "offset")
    assert [sample.seed for sample in groups[0].failed] == [1, 3]
    assert groups[0].failed[0].failure == "offset: both outputs crossed VDD/2 at step 12"
    assert [sample.seed for sample in groups[0].good] == [2]
    assert montecarlo.compare(groups, montecarlo.read_values(CASES / "failed" / "offset"))[1] == []


def test_report_on_the_fixture(copy, tmp_path):
    result = run(copy, "--pictures", tmp_path / "pictures", "--config", CONFIG)
    assert result.returncode == 0, result.stderr
    assert "| offset_sigma | tt vdd=1.0, sigma of 3 samples |" in result.stdout
    assert "No sample failed." in result.stdout
    assert (tmp_path / "pictures" / "offset_ff_hot_vdd_1.0.svg").read_text().startswith("<svg")


def test_a_difference_from_signoff_fails(copy, tmp_path):
    values = copy / "offset" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("5.21067248904457", "5.21068"))
    result = run(copy, "--pictures", tmp_path / "pictures", "--config", CONFIG)
    assert result.returncode == 1
    assert "offset_sigma at 'tt vdd=1.0, sigma of 3 samples'" in result.stderr


def replace_in_log(old, new):
    def change(folder):
        log = folder / GOOD_RUN / "run.log"
        text = log.read_text()
        assert old in text
        log.write_text(text.replace(old, new))
    return change


@pytest.mark.parametrize("change, message", [
    (replace_in_log("input_mv = -2.001953125e+00\n", ""), "no line 'input_mv = number'"),
    (replace_in_log("-2.001953125e+00", "-2.0019x53e+00"), "is not a number"),
    (replace_in_log("Note: Simulation executed from .control section", ""), "ends before ngspice finished"),
    (lambda folder: (folder / "offset" / "spec" / "values.csv").unlink(), "values.csv is missing"),
    (lambda folder: (folder / GOOD_RUN).rename(folder / "offset/spec/offset/tt_1.0_sample_2"), "not a run folder"),
    (lambda folder: shutil.rmtree(folder / GOOD_RUN), "missing 2"),
    (lambda folder: shutil.rmtree(folder / "yield"), "yield/spec/yield is missing"),
], ids=["missing figure", "garbled figure", "cut log", "missing values.csv", "unknown folder name",
        "missing sample", "missing testbench"])
def test_unreadable_input_fails(copy, tmp_path, change, message):
    change(copy)
    with pytest.raises(ReadError, match=message):
        for bench in montecarlo.BENCHES:
            montecarlo.read_bench(copy / bench, bench)
            montecarlo.read_values(copy / bench)

    result = run(copy, "--pictures", tmp_path / "pictures", "--config", CONFIG)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.startswith("montecarlo: ")


# which netlist the runs simulated

def test_the_netlist_kind_comes_from_the_runs_folder(tmp_path):
    netlists = tmp_path / "netlists"
    assert montecarlo.netlist_kind(tmp_path) is None
    netlists.mkdir()
    (netlists / "double_tail_comparator.spice").write_text("* double_tail_comparator, extracted by Magic\n")
    assert montecarlo.netlist_kind(tmp_path) == "extracted netlist"
    (netlists / "double_tail_comparator.schematic.spice").write_text("* written by the test\n")
    assert montecarlo.netlist_kind(tmp_path) == "schematic"


def test_a_netlist_of_unknown_origin_fails(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "double_tail_comparator.spice").write_text("* written by nokit\n")
    with pytest.raises(ReadError, match="neither"):
        montecarlo.netlist_kind(tmp_path)


def test_the_report_names_the_netlist_only_where_every_folder_agrees():
    assert montecarlo.netlist_sentence({"offset": "schematic", "yield": "schematic"}) == "the comparator's schematic"
    mixed = montecarlo.netlist_sentence({"offset": "extracted netlist", "yield": None})
    assert "do not name" in mixed and "yield: no netlist kept" in mixed


def test_a_schematic_run_is_rebuilt_with_its_flag(copy):
    groups = montecarlo.read_bench(copy / "offset", "offset")
    assert montecarlo.rebuilt_command(CONFIG, copy, "offset", groups, schematic=True).count(" --schematic ") == 1
    assert "--schematic" not in montecarlo.rebuilt_command(CONFIG, copy, "offset", groups)
