import math

import numpy
import pytest

from phetile import noise
from phetile.studies import noise as study

CORNERS = {"tt": 27.0, "ss_cold": -40.0, "ss_hot": 125.0, "ff_hot": 125.0}


def run(netlist="extraction", corner="tt", vdd=1.2, input_mv=0.7, groups=noise.GROUPS, error=None):
    return study.Run(netlist, corner, vdd, CORNERS.get(corner, 27.0), tuple(groups), f"build/noise_study/{corner}",
                     input_v=None if error else input_mv * 1e-3, read_s=1.2e-9, gain=80.0,
                     spread_v=input_mv * 80e-3, start_s=0.7e-9, balance_v=0.0, period_s=1.95e-9, cycles=51,
                     capacitances={"dip": 20e-15, "din": 21e-15}, cpu_s=60.0, error=error)


# the worst corner and supply

def test_the_worst_case_in_either_order():
    low, high = run(corner="tt", vdd=1.2, input_mv=0.70), run(corner="ss_cold", vdd=1.0, input_mv=0.71)
    assert study.worst([low, high]) == ("ss_cold", 1.0)
    assert study.worst([high, low]) == ("ss_cold", 1.0)


def test_the_worst_case_ignores_other_netlists_groups_and_failures():
    chosen = run(corner="ss_hot", input_mv=0.8)
    others = [run(netlist="schematic", corner="ff_hot", input_mv=2.0),
              run(corner="tt", input_mv=3.0, groups=("pair",)),
              run(corner="ff_hot", error="the latch was not balanced")]
    assert study.worst(others + [chosen]) == ("ss_hot", 1.2)
    assert study.worst([chosen] + others) == ("ss_hot", 1.2)
    with pytest.raises(study.StudyError):
        study.worst(others)


# group shares

def test_the_squares_of_the_groups_against_the_whole():
    parts, total = study.shares(1.0e-3, {"pair": 0.6e-3, "tail": 0.0, "latch": 0.3e-3, "release": 0.4e-3,
                                         "reset": 0.5e-3})
    assert parts["pair"] == pytest.approx(0.36)
    assert parts["latch"] == pytest.approx(0.09)
    assert parts["tail"] == 0.0
    assert total == pytest.approx(0.36 + 0.09 + 0.16 + 0.25)
    with pytest.raises(study.StudyError):
        study.shares(0.0, {"pair": 1e-3})


def test_the_error_of_the_share_sum_shrinks_with_cycles():
    alone = {"pair": 0.6e-3, "reset": 0.8e-3}
    few, many = study.squares_error(1e-3, alone, 51), study.squares_error(1e-3, alone, 501)
    assert many < few
    # one group alone that is the whole figure: two squares, each 2 / sqrt(2 (n - 1)) relative
    assert study.squares_error(1e-3, {"pair": 1e-3}, 51) == pytest.approx(math.sqrt(2) * 2 / math.sqrt(100))


# probit

def test_the_probit_fit_recovers_a_known_sigma_and_mean():
    generator = numpy.random.default_rng(7)
    sigma, mean, count = 0.7e-3, 0.05e-3, 4000
    inputs = numpy.array([-sigma, 0.0, sigma])
    ups = generator.binomial(count, study.normal_cdf((inputs - mean) / sigma))
    fit = study.probit_fit(inputs, ups, [count] * 3)
    low, high = fit["sigma_interval"]
    assert low < sigma < high
    assert fit["mean_interval"][0] < mean < fit["mean_interval"][1]
    assert fit["sigma"] == pytest.approx(sigma, rel=0.05)
    assert high - low < 0.2 * sigma


def test_the_probit_fit_refuses_separated_counts():
    with pytest.raises(study.StudyError, match="separate"):
        study.probit_fit([-1e-3, 0.0, 1e-3], [0, 0, 100], [100] * 3)
    with pytest.raises(study.StudyError, match="separate"):
        study.probit_fit([-1e-3, 0.0, 1e-3], [0, 50, 100], [100] * 3)
    with pytest.raises(study.StudyError):
        study.probit_fit([0.0], [50], [100])


def test_the_probit_count_gives_a_tenth():
    # 10 % at sigma = s needs n = 1 / (2 w 0.01) decisions at each of +s and -s
    assert study.probit_weight(1.0) == pytest.approx(0.4386, abs=1e-4)
    low, high = study.sigma_range(study.PROBIT_RUNS * study.PROBIT_CYCLES)
    assert low < 1.0 < high


# netlists

def test_a_missing_netlist_fails(tmp_path):
    present = tmp_path / "schematic.spice"
    present.write_text(".subckt double_tail_comparator\n.ends\n")
    with pytest.raises(study.StudyError, match="extraction netlist .* is missing"):
        study.read_netlists({"schematic": present, "extraction": tmp_path / "nowhere.spice"})


def test_a_missing_netlist_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(study, "NETLISTS", {"schematic": tmp_path / "a.spice", "extraction": tmp_path / "b.spice"})
    monkeypatch.setattr(study, "RUNS", tmp_path / "runs")
    assert study.main([]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert "is missing" in error


# report

def record(runs):
    return {"command": "python3 -m phetile.studies.noise", "workers": 4, "limit_v": 1e-3,
            "netlists": {name: str(path) for name, path in study.NETLISTS.items()},
            "runs": [study.asdict(entry) for entry in runs]}


def made_up_runs(ss_cold_mv=0.9):
    runs = []
    for netlist in ("schematic", "extraction"):
        for corner in CORNERS:
            for vdd in study.SUPPLIES:
                value = ss_cold_mv if (netlist, corner, vdd) == ("extraction", "ss_cold", 1.0) else 0.6
                runs.append(run(netlist, corner, vdd, value))
    for netlist in ("schematic", "extraction"):
        for group in noise.GROUPS:
            runs.append(run(netlist, "tt", 1.2, 0.25, (group,)))
    for group in noise.GROUPS:
        runs.append(run("extraction", "ss_cold", 1.0, 0.4, (group,)))
    return runs


def table(text, heading):
    lines = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0].splitlines()
    return [line for line in lines if line.startswith("| ") and not line.startswith("| corner")
            and not line.startswith("| netlist")]


def test_the_report_has_one_row_per_corner_and_supply(monkeypatch):
    monkeypatch.setattr(study, "corners", lambda: {name: {"temp": temp} for name, temp in CORNERS.items()})
    text = study.report(record(made_up_runs()), None, "python3 -m phetile.studies.noise")
    assert text.startswith("<!-- written by python3 -m phetile.studies.noise; edit the generator, not this file -->")
    rows = table(text, "Result")
    assert len(rows) == len(CORNERS) * len(study.SUPPLIES)
    assert sorted((row.split(" | ")[0][2:], row.split(" | ")[1]) for row in rows) == \
        sorted((corner, f"{vdd:g}") for corner in CORNERS for vdd in study.SUPPLIES)
    assert all(row.endswith("| met |") for row in rows)
    assert len(table(text, "Bench detail")) == 2 * len(CORNERS) * len(study.SUPPLIES)
    assert "### Extraction, ss_cold, 1 V" in text
    assert "No probit run is recorded" in text


def test_the_report_names_a_missed_row(monkeypatch):
    monkeypatch.setattr(study, "corners", lambda: {name: {"temp": temp} for name, temp in CORNERS.items()})
    runs = made_up_runs(ss_cold_mv=1.2)
    text = study.report(record(runs), None, "python3 -m phetile.studies.noise")
    missed = [row for row in table(text, "Result") if "missed" in row]
    assert len(missed) == 1 and missed[0].startswith("| ss_cold | 1 |")
    assert "missed (extraction)" in missed[0]
    assert study.failed(record(runs))
    assert not study.failed(record(made_up_runs()))


def test_the_report_gives_the_probit_beside_the_continuous_figure(monkeypatch):
    monkeypatch.setattr(study, "corners", lambda: {name: {"temp": temp} for name, temp in CORNERS.items()})
    generator = numpy.random.default_rng(3)
    step, parts = 0.7e-3, []
    for index, level in enumerate(study.PROBIT_STEPS):
        for seed in range(study.PROBIT_RUNS):
            ups = int(generator.binomial(study.PROBIT_CYCLES, study.normal_cdf([level])[0]))
            parts.append({"index": index, "input_v": level * step, "seed": seed, "folder": "build/noise_study/probit",
                          "ups": ups, "undecided": 0, "repeats": study.PROBIT_CYCLES // 2,
                          "cycles": study.PROBIT_CYCLES, "cpu_s": 30.0})
    probit = {"corner": "tt", "vdd": 1.2, "netlist": "schematic", "continuous_v": step, "cycles": 51,
              "read_s": 0.9e-9, "gain": 50.0, "centre_v": 0.0, "step_v": step, "period_s": 6.5e-9,
              "bench_cpu_s": 36.0, "parts": parts, "command": "python3 -m phetile.studies.noise probit"}
    text = study.report(record(made_up_runs()), probit, "python3 -m phetile.studies.noise report")
    section = text.split("## Probit comparison\n", 1)[1].split("\n## ", 1)[0]
    assert "| continuous (bench) | 0.700 |" in section
    assert "| probit fit |" in section
    assert section.count("| 160 |") == len(study.PROBIT_STEPS)
    assert "python3 -m phetile.studies.noise probit" in text


def test_the_limit_of_the_noise_row(tmp_path):
    good = tmp_path / "good.toml"
    good.write_text('[[spec]]\nname = "energy"\nmax = 150\n\n[[spec]]\nname = "noise_sigma"\nmax = 1.0\n')
    assert study.limit(good) == pytest.approx(1e-3)
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "energy"\nmax = 150\n')
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    for path, message in ((other, "no row noise_sigma"), (garbled, "cannot read the limits"),
                          (tmp_path / "absent.toml", "cannot read the limits")):
        with pytest.raises(study.StudyError, match=message):
            study.limit(path)
