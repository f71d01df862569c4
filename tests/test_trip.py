import pytest

from phetile import ngspice
from phetile.cells import double_tail_comparator as comparator
from phetile.studies import trip, topologies


def result(output_peak=0.01, half=0.6, decision_ns=1.5, latch_peak=0.3):
    return {"latch_peak": latch_peak, "output_peak": output_peak, "half": half, "evaluation_ns": 5.0,
            "decision_ns": decision_ns}


def row(corner="tt", sign=1, long=False, trip_v=0.65, balance=0.6, **figures):
    return {"corner": corner, "vdd": 1.2, "sign": sign, "long": long, "trip": trip_v, "balance": balance,
            "result": result(**figures)}


# judging

def test_findings_just_past_each_limit():
    assert trip.findings(0.65, 0.6, result(output_peak=0.599)) == []
    assert trip.findings(0.65, 0.6, result(output_peak=0.601)) == ["loser crosses VDD/2"]
    assert trip.findings(0.65, 0.6, result(output_peak=0.6)) == ["loser crosses VDD/2"]
    assert trip.findings(0.601, 0.6, result()) == []
    assert trip.findings(0.599, 0.6, result()) == ["trip below balance"]
    assert trip.findings(0.65, 0.6, result(decision_ns=None)) == ["undecided"]


def test_an_undecided_run_fails_unless_its_long_repeat_decided():
    undecided = row(decision_ns=None)
    assert not trip.failed([row(), row(sign=-1)])
    assert trip.failed([undecided])
    assert not trip.failed([undecided, row(long=True)])
    assert trip.failed([undecided, row(long=True, decision_ns=None)])
    assert trip.failed([undecided, row(sign=-1, long=True)])
    assert trip.failed([row(), row(sign=-1, output_peak=0.61)])


def test_the_loser_follows_the_sign():
    found = {"latp_peak": [0.3], "latn_peak": [1.2], "outp_peak": [0.02], "outn_peak": [1.2],
             "half_v": [0.6], "evaluation_ns": [5.0], "decision_ns": [1.7]}
    minus = trip.outcome(-1, found)
    assert (minus["latch_peak"], minus["output_peak"], minus["decision_ns"]) == (0.3, 0.02, 1.7)
    plus = trip.outcome(1, found)
    assert (plus["latch_peak"], plus["output_peak"], plus["decision_ns"]) == (1.2, 1.2, None)

    swapped = dict(found, latp_peak=[1.2], latn_peak=[0.3], outp_peak=[1.2], outn_peak=[0.02])
    assert trip.outcome(1, swapped)["output_peak"] == 0.02
    assert trip.outcome(-1, swapped)["decision_ns"] is None
    with pytest.raises(ValueError):
        trip.sides(0)


def test_the_highest_and_closest_rows_in_either_order():
    low, high = row(corner="tt", output_peak=0.01), row(corner="ss_cold", output_peak=0.02)
    assert trip.highest_output([low, high])["corner"] == "ss_cold"
    assert trip.highest_output([high, low])["corner"] == "ss_cold"

    # the same peak is higher against a lower VDD/2
    higher, lower = row(corner="a", output_peak=0.02), row(corner="b", output_peak=0.018, half=0.5)
    assert trip.highest_output([higher, lower])["corner"] == "b"
    assert trip.highest_output([lower, higher])["corner"] == "b"

    far, near = row(corner="tt", latch_peak=0.4), row(corner="ss_cold", latch_peak=0.5, trip_v=0.52)
    assert trip.closest_latch([far, near])["corner"] == "ss_cold"
    assert trip.closest_latch([near, far])["corner"] == "ss_cold"


# figures

def test_a_missing_or_garbled_figure_fails():
    found = {"latp_peak": [0.3], "latn_peak": [1.2], "outp_peak": [0.02], "outn_peak": [1.2],
             "half_v": [0.6], "evaluation_ns": [5.0]}
    with pytest.raises(ngspice.SimulationError, match="decision_ns"):
        trip.outcome(-1, found)
    with pytest.raises(ngspice.SimulationError, match="latn_peak"):
        trip.outcome(1, {name: value for name, value in found.items() if name != "latn_peak"})
    with pytest.raises(ngspice.SimulationError, match="one figure"):
        trip.outcome(1, dict(found, half_v=[0.6, 0.5]))
    with pytest.raises(ngspice.SimulationError, match="trip_v"):
        trip.single(ngspice.figures("trip_v = 0.59x\n"), "trip_v")


def test_a_garbled_or_failed_run_raises(tmp_path, monkeypatch):
    corner = ngspice.corners()["tt"]
    monkeypatch.setattr(trip, "TRIP_SWEEP", "xsense latp senp vdd 0 sense_inverter\nvdd vdd 0 {vdd}\nvin latp 0 0\n"
                        ".control\nop\necho trip_v = 0.59x\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="trip_v"):
        trip.trip_point(corner, 1.2, tmp_path / "garbled")

    # a sweep that stops short of the crossing leaves the measure without a value
    monkeypatch.setattr(trip, "TRIP_SWEEP", "xsense latp senp vdd 0 sense_inverter\nvdd vdd 0 {vdd}\nvin latp 0 0\n"
                        ".control\ndc vin 0 0.1 1m\nlet difference = v(senp) - v(latp)\n"
                        "meas dc trip_v when difference = 0\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        trip.trip_point(corner, 1.2, tmp_path / "short")


# runs

RAMP = """
xn out in 0 0 {n}
xp out in vdd vdd {p}
vdd vdd 0 {vdd}
vin in 0 pwl(0 0 2u {vdd})
.control
tran 1n 2u
let difference = v(out) - v(in)
meas tran t_cross when difference = 0
meas tran ramp_v find v(in) at = t_cross
.endc
.end
"""


def test_trip_point_against_a_slow_ramp(tmp_path):
    corner = ngspice.corners()["tt"]
    dc = trip.trip_point(corner, 1.2, tmp_path / "dc")

    # the drawn schematic's own SP lines, models and junctions as written there
    text = topologies.schematic(comparator.DRAWN, "release").spice("the test")
    lines = {line.split()[0]: " ".join(line.split()[5:]) for line in text.splitlines()
             if line.startswith(("XSPN ", "XSPP "))}
    deck = ngspice.header(corner, 1.2) + RAMP.format(n=lines["XSPN"], p=lines["XSPP"], vdd=1.2)
    ramp = ngspice.simulate(deck, tmp_path / "ramp", ["ramp_v"])["ramp_v"][0]
    assert 0.3 < dc < 0.9
    assert dc == pytest.approx(ramp, abs=0.002)


def test_the_losing_output_stays_low_at_tt(tmp_path):
    corner = ngspice.corners()["tt"]
    for sign in trip.SIGNS:
        found = trip.transient(corner, 1.2, sign, tmp_path / str(sign))
        assert found["half"] == pytest.approx(0.6, abs=1e-3)
        assert found["evaluation_ns"] == pytest.approx(5.0, abs=0.05)
        assert 0.1 < found["latch_peak"]
        assert found["output_peak"] < found["half"]
        assert 0.2 < found["decision_ns"] < 5
