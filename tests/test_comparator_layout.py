import os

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
    study = {device.name: device for device in comparator.release(sizing.DRAWN.sizes)}
    assert sorted(device.name for device in drawn.devices) == sorted(study)
    for device in drawn.devices:
        for field in FIELDS:
            assert getattr(device, field) == getattr(study[device.name], field), (device.name, field)


def test_every_port_is_labelled_on_metal_once_or_more(drawn):
    assert drawn.ports == comparator.PORTS
    labelled = {label.text for label in drawn.labels}
    assert labelled == set(comparator.PORTS)


def test_the_clocks_and_drains_enter_the_core_on_mirrored_or_axis_joins():
    core = comparator.RowCell("core", ["outp", "outn", "vdd", "vss"], comparator.core_placements(comparator.Sizes()),
                              pairs=comparator.PAIRS, exits=comparator.EXITS, top_exits=comparator.CLOCKS,
                              twins=["clkd"])
    core.build()
    (dip,), (din,) = core.exit_x["dip"], core.exit_x["din"]
    assert dip == -din
    first, second = core.exit_x["clkd"]
    assert first == -second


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
