import os
from pathlib import Path

import klayout.db as kdb
import pytest

from phetile import ngspice, tech
from phetile.cells import double_tail_comparator as comparator
from phetile.studies import comparator_layout as report
from phetile.studies import sizing

FIELDS = ("kind", "w", "l", "nf", "drain", "gate", "source", "body", "ad", "as_", "pd", "ps")


@pytest.fixture(scope="module")
def drawn():
    return comparator.layout()


def test_the_layout_carries_the_study_netlist_device_for_device(drawn):
    study = {device.name: device for device in comparator.direct(sizing.CANDIDATES[sizing.CHOSEN].sizes)}
    assert sorted(device.name for device in drawn.devices) == sorted(study)
    for device in drawn.devices:
        for field in FIELDS:
            assert getattr(device, field) == getattr(study[device.name], field), (device.name, field)


def test_every_port_is_labelled_on_metal_once_or_more(drawn):
    assert drawn.ports == comparator.PORTS
    labelled = {label.text for label in drawn.labels}
    assert labelled == set(comparator.PORTS)


def test_the_clocks_and_drains_enter_the_core_on_mirrored_or_axis_joins():
    core = comparator.core_row(comparator.Sizes())
    core.build()
    (dip,), (din,) = core.exit_x["dip"], core.exit_x["din"]
    assert dip == -din and dip < 0
    first, second = core.exit_x["clk"]
    assert first == -second
    assert core.exit_x["clkb"] == (0,)
    # the tail enters on T1's drain, one contact column right of the axis
    (tail,) = core.exit_x["tail"]
    assert 0 < tail < comparator.unit_width(next(d for d in comparator.direct(comparator.Sizes()) if d.name == "T1"))


def test_the_drains_and_tail_rise_from_the_pairs_exit_points_to_the_cores_exits(drawn):
    array, _, dx = comparator.pair_array(comparator.Sizes())
    core = comparator.core_row(comparator.Sizes())
    core.build()
    met3 = [box for box in drawn.boxes if box.layer == "met3"]
    for net in comparator.EXITS:
        (x,) = core.exit_x[net]
        assert any(box.x0 < x < box.x1 and box.y0 < 0 <= box.y1 for box in met3), net
        x = comparator.exit_point(array.tiling, net, x - dx)[0] + dx
        assert any(box.x0 < x < box.x1 and box.y1 < 0 for box in met3), net


def test_both_drains_leave_the_pair_at_one_height_off_the_channel():
    array, _, _ = comparator.pair_array(comparator.Sizes())
    lines = [y for (net, y) in array.tiling.tracks if net in ("dip", "din")]
    exits = [comparator.exit_point(array.tiling, net, 0)[1] for net in ("dip", "din")]
    assert exits[0] == exits[1] > max(lines)


@pytest.mark.parametrize("pair", ["2/0.35x2", "2.4/0.35x2", "2/0.5x2"])
def test_a_narrow_pair_keeps_its_exits_clear_of_the_channel_in_met2(pair):
    # on 1 um fingers the exit's via stack lies 55 nm above the drain's own upper line
    cell = comparator.layout(comparator.Sizes().changed(pair=pair))
    boxes = [box for box in cell.boxes if box.layer == "met2"]
    met2 = kdb.Region([kdb.Box(box.x0, box.y0, box.x1, box.y1) for box in boxes]).merged()
    assert met2.space_check(tech.RULES["m2.2"]).is_empty()
    assert met2.notch_check(tech.RULES["m2.2"]).is_empty()


def test_an_off_grid_tail_is_refused():
    with pytest.raises(tech.TechError, match="centred on the axis"):
        comparator.layout(comparator.Sizes().changed(latch_tail="1.5/0.355"))


# the report's reading of runs

def write_run(folder, name, text):
    run = folder / "spec" / "decision" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return run


DONE = "Note: Simulation executed from .control section\n"


def test_a_decided_run_gives_both_times(tmp_path):
    write_run(tmp_path, "tt_vdd_1.08", "time_ns = 3.3\ntime_ns = 3.2\n" + DONE)
    groups = report.read_bench(tmp_path, "decision")
    assert report.describe("decision", groups[("tt", "1.08")]) == "3.30, 3.20 ns"


def test_a_failed_run_gives_its_reason(tmp_path):
    write_run(tmp_path, "ss_cold_vdd_1.08", "decision: no output crossed VDD/2 before reset for sign 1\n"
              "ngspice-45 done\n")
    cell = report.describe("decision", report.read_bench(tmp_path, "decision")[("ss_cold", "1.08")])
    assert cell.startswith("no value: decision: no output crossed")


@pytest.mark.parametrize("name, text", [
    ("tt_vdd_1.08", DONE),
    ("tt_vdd_1.08", "time_ns = 3.3\n"),
    ("nokit", "time_ns = 3.3\n" + DONE),
], ids=["no_figure", "cut_short", "bad_folder"])
def test_a_missing_or_garbled_run_fails(tmp_path, name, text):
    write_run(tmp_path, name, text)
    with pytest.raises(report.ReportError):
        report.read_bench(tmp_path, "decision")


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.read_bench(tmp_path, "decision")


def test_offset_cells_take_sigma_and_mean_over_the_good_samples():
    runs = [("1", [2.0], None), ("2", [-2.0], None), ("3", None, "offset: both outputs crossed VDD/2 at step 13")]
    cell = report.describe("offset", runs)
    assert cell.startswith("sigma 2.83 mV, mean 0.00 mV over 2") and "1 of 3 failed" in cell


def test_the_long_evaluation_agrees_with_the_decision_bench(tmp_path):
    # at tt the 5 ns evaluation decides, so both decks time the same decision; the long deck's reset
    # lasts 20 ns rather than 5, which moved it by 2 % when this was written
    netlist = comparator.schematic().spice("the test")
    long_times = report.long_decision(netlist, tmp_path / "long", corner="tt")
    deck = ngspice.header(ngspice.corners()["tt"], sizing.DECISION_VDD) + netlist + ngspice.bench_body("decision")
    short_times = ngspice.simulate(deck, tmp_path / "short", ["time_ns"])["time_ns"]
    assert long_times == pytest.approx(short_times, rel=0.05)


def test_a_report_older_than_the_layout_is_refused(tmp_path):
    signoff, gds = tmp_path / "signoff", tmp_path / "block.gds"
    signoff.mkdir()
    (signoff / "report.json").write_text("{}")
    gds.write_text("x")
    os.utime(signoff / "report.json", (1000, 1000))
    with pytest.raises(report.ReportError, match="newer"):
        report.fresh(signoff, gds)
    os.utime(gds, (900, 900))
    report.fresh(signoff, gds)
    with pytest.raises(report.ReportError, match="missing"):
        report.fresh(tmp_path / "nokit", gds)


# the noise table and the worst figures

def write_noise(folder, name, text):
    run = folder / "spec" / "noise" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_the_noise_table_takes_the_figure_or_the_reason(tmp_path):
    write_noise(tmp_path, "tt_vdd_1.2", "sizing\ninput_mv = 0.4123\n")
    write_noise(tmp_path, "ss_cold_vdd_1.0", "noise: X22 (latch): a source of 31 mV rms is over the 10 mV bound\n")
    found = report.read_noise(tmp_path)
    assert found[("tt", "1.2")] == "0.412 mV"
    assert found[("ss_cold", "1.0")].startswith("no value: noise: X22")


@pytest.mark.parametrize("name, text", [("tt_vdd_1.2", "sizing\n"), ("nokit", "input_mv = 0.4\n")],
                         ids=["no_figure", "bad_folder"])
def test_a_garbled_noise_run_fails(tmp_path, name, text):
    write_noise(tmp_path, name, text)
    with pytest.raises(report.ReportError):
        report.read_noise(tmp_path)


def test_a_missing_noise_folder_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.read_noise(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_figure_is_the_slowest_or_least_in_either_order(order):
    decision = {("tt", "1.08"): [(None, [2.5, 2.7], None)], ("ss_cold", "1.08"): [(None, [4.4, 4.6], None)]}
    fractions = {("ss_cold", "1.0"): [(str(index), [1.0 if index < 3 else 0.0], None) for index in range(4)],
                 ("ss_hot", "1.0"): [(str(index), [1.0], None) for index in range(4)]}
    decision = dict(list(decision.items())[::order])
    fractions = dict(list(fractions.items())[::order])
    assert report.worst("decision", decision) == 4.6
    assert report.worst("yield", fractions) == 0.75


def test_a_failed_decision_run_gives_no_worst_figure():
    groups = {("ss_cold", "1.08"): [(None, None, "decision: no output crossed VDD/2 before reset for sign 1")],
              ("tt", "1.08"): [(None, [2.5, 2.7], None)]}
    assert report.worst("decision", groups) is None
    rows = report.gap_rows({"decision": groups}, {"decision": groups})
    assert rows[0] == ("decision_time", None, None, "ns")


# the expected sigma beside the samples

BUDGETS = {"tt_vdd_1": {"total_mv": 4.94, "rows": {"A": {"sigma_mv": 3.22}, "LNN": {"sigma_mv": 0.02}}},
           "ss_hot_vdd_1.2": {"total_mv": 6.06, "rows": {"A": {"sigma_mv": 3.22}, "LNN": {"sigma_mv": 0.3}}}}


def test_the_offset_table_gives_the_budget_beside_the_samples():
    offset = {("tt", "1.0"): [("1", [2.0], None), ("2", [-2.0], None)],
              ("ss_cold", "1.0"): [("1", [1.0], None), ("2", [-1.0], None)]}
    text = report.report({"offset": offset}, {"offset": offset}, [4.6, 4.6], 487.0, Path("picture.png"), "test",
                         budgets=BUDGETS)
    assert "| tt | 1.0 | sigma 2.83 mV, mean 0.00 mV over 2 | sigma 2.83 mV, mean 0.00 mV over 2 | 4.94 mV |" in text
    assert "| ss_cold | 1.0 |" in text and text.split("| ss_cold | 1.0 |")[1].split("\n")[0].endswith("| not run |")


def test_the_group_table_keeps_a_term_over_its_floor_at_any_corner():
    lines = report.group_table(BUDGETS)
    assert "| A | 3.22 | 3.22 |" in lines
    # LNN is under the floor at tt but on it at ss_hot, so it stays, with both figures
    assert "| LNN | 0.02 | 0.30 |" in lines
    assert not any(line.startswith("| LNN") for line in report.group_table(BUDGETS, floor_mv=0.31))
