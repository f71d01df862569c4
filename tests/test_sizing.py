import math

import pytest

from phetile import ngspice, tech
from phetile.cells import double_tail_comparator as comparator
from phetile.cells.double_tail_comparator import Sizes, Unit, unit
from phetile.primitives.mos import junctions
from phetile.studies import sizing


# schematic

@pytest.mark.parametrize("topology", comparator.TOPOLOGIES)
def test_schematic_ports_and_devices(topology):
    cell = comparator.schematic(topology=topology)
    text = cell.spice("the test")
    assert f".subckt double_tail_comparator {' '.join(comparator.PORTS)}" in text
    assert " m=" not in text.lower()
    names = [device.name for device in cell.devices]
    assert len(names) == len(set(names))
    for device in cell.devices:
        assert device.body == ("vss" if device.kind == comparator.NMOS else "vdd")


def test_junctions_come_from_the_unit_geometry():
    cell = comparator.schematic(Sizes().changed(latch_p="2/0.35x2"))
    latch = next(device for device in cell.devices if device.name == "LPP")
    area, perimeter = junctions(2000, 2)
    assert (latch.ad, latch.as_, latch.pd, latch.ps) == (area["drain"], area["source"], perimeter["drain"], perimeter["source"])

    # two fingers share the drain, so it is smaller than the two sources
    assert latch.ad < latch.as_


def test_pmos_pair_dummies_sit_on_vdd():
    cell = comparator.schematic(topology="pmos_first")
    dummies = [device for device in cell.devices if device.name.startswith("D")]
    assert dummies and all({d.drain, d.gate, d.source, d.body} == {"vdd"} for d in dummies)
    pair = [device for device in cell.devices if device.name[0] in "AB"]
    assert {device.kind for device in pair} == {comparator.PMOS}


def test_unknown_topology_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        comparator.schematic(topology="nokit")


@pytest.mark.parametrize("text, expected", [("2/0.35", Unit(2000, 350, 1)), ("3/0.6x2", Unit(3000, 600, 2))])
def test_unit_text(text, expected):
    assert unit(text) == expected
    assert unit(expected.text().replace(" ", "")) == expected


@pytest.mark.parametrize("text", ["2", "2/0.35x", "a/b", "", "0.42/0.34", "0.41/0.35", "1/0.35x3"])
def test_bad_unit_text_fails(text):
    with pytest.raises(tech.TechError):
        unit(text)


# scoring

def test_score_just_past_each_limit():
    assert sizing.score(3.0, 150.0) == 1.0
    assert sizing.score(3.03, 150.0) > 1.0
    assert sizing.score(3.0, 151.5) > 1.0
    assert sizing.score(2.0, 75.0) == pytest.approx(2.0 / 3.0)
    assert sizing.score(None, 100.0) == math.inf
    assert sizing.score(2.0, None) == math.inf


# offset budget

@pytest.mark.parametrize("topology", comparator.TOPOLOGIES)
def test_every_mirrored_device_has_its_image(topology):
    groups, pairs = sizing.matched_groups(sizing.Candidate("test", topology, Sizes()))
    assert pairs["A"] == ["A", "B"]
    singles = {key for key, members in pairs.items() if len(members) == 1}
    assert all(key.startswith(("CK", "T")) for key in singles)
    assert "D" not in groups


def test_budget_by_hand():
    candidate = sizing.CANDIDATES["start"]
    groups, pairs = sizing.matched_groups(candidate)
    sensitivities = {key: 0.0 for key in pairs}
    sensitivities["A"] = 1.0
    sensitivities["LNN"] = -0.5
    rows, total = sizing.budget(candidate, sensitivities)
    kit = ngspice.coefficients()

    # four units of 1.5 by 0.6 um on each side, and one 1 by 0.35 um latch nMOS on each
    pair = math.sqrt(2) * kit["nfet_01v8_lvt"] / math.sqrt(4 * 1.5 * 0.6) * 1000
    latch = 0.5 * math.sqrt(2) * kit["nfet_01v8_lvt"] / math.sqrt(1 * 0.35) * 1000
    assert rows["A"]["sigma_mv"] == pytest.approx(pair)
    assert rows["LNN"]["sigma_mv"] == pytest.approx(latch)
    assert total == pytest.approx(math.hypot(pair, latch))


def test_missing_device_shift_fails():
    with pytest.raises(sizing.StudyError, match="no device"):
        sizing.threshold_shifts(sizing.Candidate("test", "release", Sizes()), {"IP": 0.01})


def test_sensitivity_budget_against_a_direct_montecarlo():
    """The pair's budgeted sigma against 40 samples in which only the pair draws mismatch."""
    candidate = sizing.Candidate("budget_check", "release", Sizes())
    corner = ngspice.corners()["tt"]
    _, _, sensitivity = sizing.sensitivity_job((candidate, corner, 1.2, "A", "A", 0.01))
    rows, _ = sizing.budget(candidate, {key: (sensitivity if key == "A" else 0.0)
                                        for key in sizing.matched_groups(candidate)[1]})
    direct = sizing.montecarlo(candidate, corner, 1.2, samples=40, matched=["A", "B"])

    # 40 samples hold sigma within about 0.8 to 1.3 of the truth, so a factor of 2 cannot pass
    assert 0.75 < direct["sigma_mv"] / rows["A"]["sigma_mv"] < 1.33
    assert direct["unresolved"] == 0


def test_current_density_against_a_capacitor_discharge(tmp_path):
    """The probe's operating-point current, against the time a known capacitor takes to fall 50 mV."""
    corner = ngspice.corners()["tt"]
    _, _, _, _, _, density, _ = sizing.device_job(("tt", corner, 1.08, 0.6, 1.5, "half"))
    deck = ngspice.header(corner, 1.08) + """
xn drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.6 w=1.5 nf=1
vgate gate 0 0.54
cload drain 0 100f
.ic v(drain)=1.08
.control
tran 10p 20n
meas tran fall when v(drain)=1.03 fall=1
let discharge_ua = 100e-15 * 0.05 / fall * 1e6
print discharge_ua
.endc
.end
"""
    found = ngspice.simulate(deck, tmp_path, ["discharge_ua"])
    assert found["discharge_ua"][0] == pytest.approx(density * 1.5, rel=0.05)


def test_energy_branches_add_up_to_the_total(tmp_path):
    candidate = sizing.CANDIDATES["start"]
    total, parts = sizing.energy(candidate, ngspice.corners()["tt"], tmp_path)
    assert set(parts) == set(sizing.BRANCHES)
    assert sum(parts.values()) == pytest.approx(total, rel=0.01)
    assert all(value > 0 for value in parts.values())


def test_montecarlo_leaves_out_unresolved_samples(monkeypatch):
    results = [(1.0, 0.1, 0), (3.0, 1.0, 1), (0.0, 1.01, 1), (0.0, 400.0, 1)]
    monkeypatch.setattr(sizing, "parallel", lambda function, jobs, workers=None: results)
    found = sizing.montecarlo(sizing.CANDIDATES["start"], {}, 1.2, samples=4)
    assert found["values"] == [1.0, 3.0]
    assert found["unresolved"] == 2
    assert found["mean_mv"] == pytest.approx(2.0)
    assert found["sigma_mv"] == pytest.approx(math.sqrt(2))


def test_montecarlo_with_no_resolved_sample_has_no_sigma(monkeypatch):
    monkeypatch.setattr(sizing, "parallel", lambda function, jobs, workers=None: [(0.0, 400.0, 1)] * 3)
    found = sizing.montecarlo(sizing.CANDIDATES["start"], {}, 1.0, samples=3)
    assert found["sigma_mv"] is None and found["unresolved"] == 3
    assert sizing.cell(found["sigma_mv"]) == "no value"


def test_pmos_threshold_term_is_not_a_gate_shift(tmp_path):
    """Why the budget shifts delvto: in the kit's pMOS it moves the gate at fixed current by less than itself."""
    deck = ngspice.header(ngspice.corners()["tt"], 1.2) + """
xp gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=2
xn drain drain 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.35 w=1 nf=1
vdd vdd 0 1.2
ibias gate 0 1u
inbias vdd drain 1u
.control
op
let p_before = v(gate)
let n_before = v(drain)
let p_shift = @m.xp.msky130_fd_pr__pfet_01v8_lvt[delvto] + 0.01
let n_shift = @m.xn.msky130_fd_pr__nfet_01v8_lvt[delvto] + 0.01
alter @m.xp.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&p_shift
alter @m.xn.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&n_shift
op
let p_ratio = (v(gate) - op1.p_before) / 0.01
let n_ratio = (v(drain) - op1.n_before) / 0.01
print p_ratio
print n_ratio
.endc
.end
"""
    found = ngspice.simulate(deck, tmp_path, ["p_ratio", "n_ratio"])

    # a raised delvto makes the pMOS stronger, so its gate rises towards vdd
    assert 0.7 < found["p_ratio"][0] < 0.9
    assert 0.95 < found["n_ratio"][0] < 1.02


def test_netlist_carries_wiring_split_supplies_and_quiet_devices():
    candidate = sizing.CANDIDATES["chosen"]
    text = sizing.netlist(candidate, split=True, matched=["A", "B"])
    assert "cwire_dip dip vss 6.35f" in text and "cwire_latn latn vss 2f" in text
    assert all(f"vsupply_{part} vdd vdd_{part} 0" in text for part in sizing.BRANCHES)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert not any(" vdd " in f" {line} " for line in devices)
    quiet = [line.split()[0] for line in devices if line.endswith(sizing.QUIET)]
    loud = [line.split()[0] for line in devices if not line.endswith(sizing.QUIET)]
    assert loud and all(name[1] in "AB" for name in loud)
    assert "XT1" in quiet and "XD1" in quiet

    floor = sizing.netlist(sizing.CANDIDATES["balanced_2ff"])
    assert "cwire_dip dip vss 2f" in floor and "vsupply" not in floor and sizing.QUIET not in floor


def test_search_draws_every_lever_from_its_list_and_repeats_with_its_seed(monkeypatch):
    monkeypatch.setattr(sizing, "screen", lambda candidates, workers=None, decision_corners=(): candidates)
    levers = {"pair": ["1.5/0.6x2", "2/0.6x2"], "tail": ["1/0.35", "2/0.35", "4/0.35x2"]}
    first = sizing.search(sizing.lean("release"), levers, 12, 3)
    again = sizing.search(sizing.lean("release"), levers, 12, 3)
    other = sizing.search(sizing.lean("release"), levers, 12, 4)
    assert [c.sizes for c in first] == [c.sizes for c in again]
    assert [c.sizes for c in first] != [c.sizes for c in other]
    for candidate in first:
        assert candidate.sizes.pair in {unit(text) for text in levers["pair"]}
        assert candidate.sizes.tail in {unit(text) for text in levers["tail"]}
        assert candidate.sizes.latch_p == sizing.lean("release").sizes.latch_p


def test_the_cell_defaults_are_the_chosen_point():
    chosen = sizing.CANDIDATES["chosen"]
    assert chosen.sizes == Sizes() and chosen.topology == "release"
    assert comparator.schematic().spice("x") == comparator.schematic(chosen.sizes, chosen.topology).spice("x")


def test_the_nominal_comparator_has_no_offset(tmp_path):
    """Mirror-symmetric devices and wiring leave no offset unless mismatch is drawn."""
    value, bracket, _ = sizing.offset(sizing.CANDIDATES["chosen"], ngspice.corners()["tt"], 1.2, tmp_path)
    assert abs(value) < 0.2 and bracket < 0.2
    drawn, _, _ = sizing.offset(sizing.CANDIDATES["chosen"], ngspice.corners()["tt"], 1.2, tmp_path / "seed", seed=3)
    assert abs(drawn) > 0.2


def test_unknown_candidate_and_corner_fail_by_name(capsys):
    with pytest.raises(sizing.StudyError, match="nokit"):
        sizing.named(["chosen", "nokit"])
    assert sizing.main(["report", "--candidates", "nokit"]) == 1
    assert "unknown candidate nokit" in capsys.readouterr().err
    assert sizing.main(["search", "release", "--count", "1", "--corners", "nokit"]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err


def test_a_failure_of_the_ngspice_layer_is_a_study_error(tmp_path):
    with pytest.raises(sizing.StudyError, match="cannot read"):
        ngspice.corners(tmp_path / "absent.toml")


def test_roles_used_follow_the_topology():
    assert sizing.role_used("trigger", "pmos_first") and not sizing.role_used("trigger", "release")
    assert sizing.role_used("latch_tail", "release_late") and not sizing.role_used("latch_tail", "pmos_release")
    assert sizing.role_used("sense_p", "release") and not sizing.role_used("sense_p", "pmos_first")
