import pytest

from phetile import ngspice
from phetile.cells.double_tail_comparator import Sizes
from phetile.studies import bias, topologies


def test_branch_current_against_a_hand_calculation(tmp_path):
    corner = ngspice.corners()["tt"]
    point = bias.operating_point(corner, 1.2, tmp_path / "op")
    beta, threshold = bias.characterise(corner, 1.2, tmp_path / "unit")
    hand = bias.hand_current(beta, threshold, 1.2, point["vbp"])
    assert point["total_ua"] == pytest.approx(hand, rel=0.2)

    # a branch of half the stack draws about twice the current, so the figure is no constant
    shorter = Sizes().changed(bias_stack="0.42/4")
    assert bias.operating_point(corner, 1.2, tmp_path / "short", shorter)["total_ua"] > 1.6 * point["total_ua"]


def test_the_branch_starts_at_every_corner_and_supply():
    rows = bias.table()
    assert {(name, vdd) for name, vdd, *_ in rows} == {(name, vdd) for name in ngspice.corners() for vdd in bias.SUPPLIES}
    for name, vdd, point, final, rise in rows:
        assert point["total_ua"] > 0.1, (name, vdd)
        assert bias.started(point, final), (name, vdd)
        assert bias.RAMP_NS / 2 < rise < bias.STOP_NS - 10, (name, vdd)


def test_started_just_past_its_limit():
    point = {"total_ua": 1.0}
    assert bias.started(point, 1.0099) and bias.started(point, 0.9901)
    assert not bias.started(point, 1.0102) and not bias.started(point, 0.9898)
    assert not bias.started(point, 0.0)


def test_hand_current_takes_the_smaller_of_drain_and_overdrive():
    beta, threshold, vdd = 10.0, 0.4, 1.2
    triode = bias.hand_current(beta, threshold, vdd, 0.3)
    assert triode == pytest.approx(2 * beta / topologies.BIAS_STACK * (0.8 * 0.3 - 0.045))
    saturated = bias.hand_current(beta, threshold, vdd, 1.0)
    assert saturated == pytest.approx(2 * beta / topologies.BIAS_STACK * 0.32)
    assert bias.hand_current(beta, threshold, vdd, 0.9) == saturated
    with pytest.raises(ValueError, match="off"):
        bias.hand_current(beta, 1.3, vdd, 0.3)


def test_a_unit_out_of_its_linear_region_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="linear region"):
        bias.characterise(ngspice.corners()["ss_cold"], 0.6, tmp_path, vds=0.3)


def test_the_branch_subcircuit_holds_only_the_bias_devices():
    text = bias.branch_subcircuit(Sizes())
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert names and all(name.startswith("XY") for name in names)
    assert sum(name.startswith("XYR") for name in names) == topologies.BIAS_STACK
