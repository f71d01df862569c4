import pytest

from phetile import ngspice
from phetile.studies import leakage


def test_a_table_figure_equals_a_direct_operating_point(tmp_path):
    rows = leakage.table(kinds=("pfet_01v8_lvt",), lengths=(0.5,), stacks=(1,))
    row = next(row for row in rows if row["stack"] == 1)

    # the same device in a deck of its own, gate tied to its source
    deck = ngspice.header(ngspice.corners()["ff_hot"], 1.2) + """
xp drain vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=1 nf=1
vdd vdd 0 1.2
vdrain drain 0 0
.control
op
let off_na = i(vdrain) * 1e9
print off_na
.endc
.end
"""
    found = ngspice.simulate(deck, tmp_path, ["off_na"])
    assert row["off_na"] == pytest.approx(found["off_na"][0], rel=0.01)
    assert row["phase_fj"] == pytest.approx(row["off_na"] * 1e-9 * 1.2 * 5e-9 * 1e15)


def test_probe_stacks_and_biases_each_device():
    stacked = leakage.probe("pfet_01v8_lvt", 0.35, 2, "off", 1.2)
    devices = [line for line in stacked.splitlines() if line.startswith("x")]
    assert devices == ["x1 stack1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.0 nf=1",
                       "x2 drain gate stack1 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.0 nf=1"]
    assert "vgate gate 0 1.2" in stacked and "vdrain drain 0 0.0" in stacked
    on = leakage.probe("nfet_01v8_lvt", 0.5, 1, "on", 1.08)
    assert "vgate gate 0 1.08" in on and "vdrain drain 0 1.08" in on


def test_longer_and_stacked_pmos_leak_less_and_drive_less():
    rows = leakage.table(kinds=("pfet_01v8_lvt",), lengths=(0.35, 0.5), stacks=(1, 2))
    found = {(row["l"], row["stack"]): row for row in rows}
    assert found[(0.5, 1)]["off_na"] < found[(0.35, 1)]["off_na"] / 3
    assert found[(0.35, 2)]["off_na"] < found[(0.35, 1)]["off_na"]
    assert found[(0.5, 1)]["on_ua"] < found[(0.35, 1)]["on_ua"]


def test_an_unknown_device_fails_by_name():
    with pytest.raises(Exception, match="nokit"):
        leakage.probe("nokit", 0.35, 1, "off", 1.2)
