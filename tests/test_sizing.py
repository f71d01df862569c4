import math
from pathlib import Path

import pytest

from phetile import ngspice, tech
from phetile.cell import Cell
from phetile.cells import double_tail_comparator as comparator
from phetile.cells.double_tail_comparator import Sizes, Unit, unit
from phetile.primitives.mos import junctions
from phetile.studies import bias, sizing, topologies


# schematic

@pytest.mark.parametrize("topology", topologies.TOPOLOGIES)
def test_schematic_ports_and_devices(topology):
    cell = topologies.schematic(topology=topology)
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
    cell = topologies.schematic(topology="pmos_first")
    dummies = [device for device in cell.devices if device.name.startswith("D")]
    assert dummies and all({d.drain, d.gate, d.source, d.body} == {"vdd"} for d in dummies)
    pair = [device for device in cell.devices if device.name[0] in "AB"]
    assert {device.kind for device in pair} == {comparator.PMOS}


# every topology's netlist as it was written while the study's variants were in the cell module;
# tests/cases/topologies/generate.py wrote the files, and writes them again unchanged

TOPOLOGY_CASES = Path(__file__).parent / "cases" / "topologies"

# the sets that make sizing reports (first and second), the drawn point and the third attempt
CASE_SETS = ("first", "second", "layout", "third", "third_review", "recovery")


def topology_cases():
    """(file name, sizes, topology): every topology at Sizes(), and every candidate at its own."""
    found = [(f"topology_{topology}.spice", Sizes(), topology) for topology in topologies.TOPOLOGIES]
    for name in [name for key in CASE_SETS for name in sizing.SETS[key]]:
        candidate = sizing.CANDIDATES[name]
        found.append((f"candidate_{name}.spice", candidate.sizes, candidate.topology))
    return found


def written_by(text):
    first = text.splitlines()[0]
    assert first.startswith("* written by python3 tests/cases/topologies/generate.py"), first
    return first.removeprefix("* written by ")


@pytest.mark.parametrize("name, sizes, topology", topology_cases(), ids=[case[0] for case in topology_cases()])
def test_every_topology_writes_the_netlist_it_wrote_before(name, sizes, topology):
    text = (TOPOLOGY_CASES / name).read_text()
    assert topologies.schematic(sizes, topology).spice(written_by(text)) == text


def test_the_bias_branch_writes_the_subcircuit_it_wrote_before():
    text = (TOPOLOGY_CASES / "bias_branch.spice").read_text()
    written_by(text)
    assert bias.branch_subcircuit(Sizes()) == text.split("\n", 1)[1]


def test_the_netlist_cases_are_every_topology_and_every_candidate():
    """A candidate added, renamed or dropped, or a topology, leaves the files and the study apart."""
    names = {name for name, _, _ in topology_cases()} | {"bias_branch.spice"}
    assert {path.name for path in TOPOLOGY_CASES.glob("*.spice")} == names
    assert set(topologies.TOPOLOGIES) == {"release", "release_late", "pmos_release", "pmos_first", "limited",
                                          "limited_latch", "keeper", "crossed", "direct", "feedback", "stopped"}


def test_direct_is_the_cell_own_schematic_and_drawing():
    sizes = sizing.CANDIDATES["third_direct_release"].sizes
    assert topologies.schematic(sizes, "direct").spice("x") == comparator.schematic(sizes).spice("x")
    drawn = {device.name: device for device in comparator.layout().devices}
    assert {device.name: device for device in topologies.schematic(Sizes(), "direct").devices}.keys() == drawn.keys()
    assert not hasattr(comparator, "TOPOLOGIES") and not hasattr(comparator, "bias_branch")


def test_unknown_topology_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        topologies.schematic(topology="nokit")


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

@pytest.mark.parametrize("topology", topologies.TOPOLOGIES)
def test_every_mirrored_device_has_its_image(topology):
    groups, pairs = sizing.matched_groups(sizing.Candidate("test", topology, Sizes()))
    assert pairs["A"] == ["A", "B"]
    singles = {key for key, members in pairs.items() if len(members) == 1}
    assert all(key.startswith(("CK", "T", "Y")) for key in singles)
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
    _, _, _, _, density, _ = sizing.device_job(("tt", corner, 1.08, 0.6, 1.5))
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
    assert set(parts) == set(sizing.ENERGY_PARTS)
    assert sum(parts.values()) == pytest.approx(total, rel=0.01)
    assert all(parts[name] > 0 for name in ("clock", "first", "second", "output", "pin"))

    # start has no bias branch, so its supply carries nothing
    assert abs(parts["bias"]) < 0.01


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
    chosen = sizing.CANDIDATES[sizing.CHOSEN]
    assert chosen.sizes == Sizes() and chosen.topology == "direct" and chosen.wiring == sizing.COMPACT_WIRING
    assert comparator.schematic().spice("x") == topologies.schematic(chosen.sizes, chosen.topology).spice("x")

    # the layout draws the chosen point; the study's drawn candidate is the first layout's point
    assert sorted(device.name for device in comparator.layout().devices) == \
        sorted(device.name for device in topologies.schematic(chosen.sizes, chosen.topology).devices)
    drawn = sizing.CANDIDATES["drawn"]
    assert drawn.sizes == comparator.DRAWN and drawn.topology == "release"


def test_the_nominal_comparator_has_no_offset(tmp_path):
    """Mirror-symmetric devices and wiring leave no offset unless mismatch is drawn."""
    value, bracket, _ = sizing.offset(sizing.CANDIDATES["second_reset_min"], ngspice.corners()["tt"], 1.2, tmp_path)
    assert abs(value) < 0.2 and bracket < 0.2
    drawn, _, _ = sizing.offset(sizing.CANDIDATES["second_reset_min"], ngspice.corners()["tt"], 1.2, tmp_path / "seed", seed=3)
    assert abs(drawn) > 0.2


def test_the_first_attempt_keeps_its_own_pair():
    """The first attempt's candidates keep the pair they were judged with when the defaults move."""
    assert sizing.CANDIDATES["chosen"].sizes.pair == unit("1.5/0.6x2")
    assert sizing.CANDIDATES["chosen"].sizes.trigger == unit("1/0.35")
    assert sizing.CANDIDATES["lean"].sizes.pair == unit("1.5/0.6x2")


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


# ranking over the binding rows

def ranked_figures(**changes):
    figures = {"decision": {"tt": 2.0, "ss_cold": 2.5}, "energy": {"tt": (120.0, {}), "ff_hot": (140.0, {})},
               "yield": {"ss_cold": 4.0, "ss_hot": 3.0}, "offset_sigma": [4.0, 4.5], "offset_mean": [-1.0],
               "reset_level": {"tt": 0.001, "ss_hot": 0.02}}
    figures.update(changes)
    return figures


def test_relative_misses_just_past_each_limit():
    misses, largest = sizing.relative_misses(ranked_figures())
    assert largest < 1.0
    for row, figures in (("decision", {"tt": 3.03, "ss_cold": 2.0}), ("energy", {"tt": (151.5, {})}),
                         ("yield", {"ss_cold": 5.05}), ("offset_sigma", [5.05]), ("offset_mean", [-5.05]),
                         ("reset_level", {"ss_hot": 0.505, "tt": 0.0})):
        misses, largest = sizing.relative_misses(ranked_figures(**{row: figures}))
        assert misses[row] == pytest.approx(1.01) and largest == misses[row]
    misses, largest = sizing.relative_misses(ranked_figures(decision={"tt": 3.0}))
    assert largest == pytest.approx(1.0)


def test_relative_misses_take_the_worst_in_either_order():
    for order in ({"tt": 2.0, "ss_cold": 2.7}, {"ss_cold": 2.7, "tt": 2.0}):
        assert sizing.relative_misses(ranked_figures(decision=order))[0]["decision"] == pytest.approx(0.9)
    for values in ([4.0, 4.75], [4.75, 4.0]):
        assert sizing.relative_misses(ranked_figures(offset_sigma=values))[0]["offset_sigma"] == pytest.approx(0.95)
    for order in ({"tt": 0.001, "ss_hot": 1.0}, {"ss_hot": 1.0, "tt": 0.001}):
        assert sizing.relative_misses(ranked_figures(reset_level=order))[0]["reset_level"] == pytest.approx(2.0)
    rows = {"decision": {"tt": 2.7}, "energy": {"tt": (142.5, {})}}
    assert sizing.relative_misses(ranked_figures(**rows))[1] == pytest.approx(0.95)
    rows = {"decision": {"tt": 2.85}, "energy": {"tt": (135.0, {})}}
    assert sizing.relative_misses(ranked_figures(**rows))[1] == pytest.approx(0.95)


def test_relative_misses_fail_on_missing_or_garbled_rows():
    failed = sizing.relative_misses(ranked_figures(decision={"tt": 2.0, "ss_cold": sizing.StudyError("no decision")}))
    assert failed[1] == math.inf
    assert sizing.relative_misses(ranked_figures(offset_sigma=[None, 4.0]))[1] == math.inf
    with pytest.raises(sizing.StudyError, match="no figures"):
        sizing.relative_misses(ranked_figures(**{"yield": {}}))
    figures = ranked_figures()
    del figures["energy"]
    with pytest.raises(sizing.StudyError, match="energy"):
        sizing.relative_misses(figures)
    with pytest.raises(sizing.StudyError, match="not a figure"):
        sizing.relative_misses(ranked_figures(offset_mean=["-1.0"]))
    with pytest.raises(sizing.StudyError, match="not a figure"):
        sizing.relative_misses(ranked_figures(offset_mean=[float("nan")]))


def test_late_start_reproduces_the_architecture_figures(tmp_path):
    """The starting point of the second attempt, at the 2 fF floor, within 5 % of its figures in the architecture.

    Those figures count the vdd source alone, so the clock pin's part is taken off.
    """
    candidate = sizing.CANDIDATES["late_start_2ff"]
    table = ngspice.corners()
    assert max(sizing.decision(candidate, table["ss_cold"], 1.08, tmp_path / "decision")) == pytest.approx(3.25, rel=0.05)
    for name, expected in (("ff_hot", 204), ("ss_cold", 136), ("tt", 148), ("ss_hot", 160)):
        total, parts = sizing.energy(candidate, table[name], tmp_path / name)
        assert total - parts["pin"] == pytest.approx(expected, rel=0.05), name


def test_second_attempt_twins_differ_only_in_wiring():
    for name in sizing.SECOND_ATTEMPT:
        drawn, floor = sizing.CANDIDATES[name], sizing.CANDIDATES[name + "_2ff"]
        assert (drawn.topology, drawn.sizes) == (floor.topology, floor.sizes)
        assert drawn.wiring == sizing.WIRING and floor.wiring == sizing.FLOOR_WIRING
    sets = [set(sizing.SETS[name]) for name in ("first", "second", "layout", "third", "third_review", "third_layout", "recovery")]
    assert sum(len(each) for each in sets) == len(set.union(*sets)) == len(sizing.CANDIDATES)


def test_third_attempt_twins_differ_only_in_wiring():
    for name in sizing.THIRD_ATTEMPT:
        compact, drawn = sizing.CANDIDATES[name], sizing.CANDIDATES[name + "_layout"]
        assert (compact.topology, compact.sizes) == (drawn.topology, drawn.sizes)
        assert compact.wiring == sizing.COMPACT_WIRING and drawn.wiring == sizing.LAYOUT_WIRING


@pytest.mark.parametrize("topology, names", [("limited", {"T1L", "T2L", "YP", "YM", "YN", "YR1", "YR4"}),
                                             ("limited_latch", {"T2L", "YP"}), ("keeper", {"SPC", "SNC", "KP", "KN"})])
def test_new_topologies_carry_their_devices_and_branches(topology, names):
    cell = topologies.schematic(topology=topology)
    found = {device.name for device in cell.devices}
    assert names <= found
    assert ("T1L" in found) == (topology == "limited")
    assert {sizing.branch(name) for name in found if name.startswith("Y")} <= {"bias"}
    assert sizing.branch("T1L") == "first" and sizing.branch("T2L") == "second" and sizing.branch("KP") == "output"
    limiter = next((device for device in cell.devices if device.name == "T2L"), None)
    if limiter:
        assert (limiter.drain, limiter.gate, limiter.source) == ("lim2", "vbp", "vdd")
        tail = next(device for device in cell.devices if device.name == "T2")
        assert tail.source == "lim2"


def test_stretched_decision_deck_and_its_failure():
    body = ngspice.bench_body("decision")
    long = sizing.stretched(body)
    assert all(text in long for text in sizing.LONG_TIMING)
    assert not any(text in long for text in sizing.DECISION_TIMING)
    with pytest.raises(sizing.StudyError, match="no longer holds"):
        sizing.stretched(body.replace("tran 5p 17.5n", "tran 5p 18n"))


SAME_SIGN = "\n" + sizing.frame("4.95n", "10n", "dc {vdd / 2 + 10m}", "dc {vdd / 2 - 10m}") + """.control
tran 5p 22n
meas tran decided find v(outp) at = 16.9n
meas tran left find v(outp) at = 21.95n
.endc
.end
"""


def test_reset_level_against_a_clocked_run(tmp_path):
    """The reset check's verdict at ss_hot and 1.0 V, against two 100 MHz cycles of one sign in a separate deck."""
    corner = ngspice.corners()["ss_hot"]
    for name, stuck in (("second_balanced", True), ("second_reset_min", False)):
        candidate = sizing.CANDIDATES[name]
        level = max(sizing.reset_level(candidate, corner, 1.0, tmp_path / name))
        clocked = ngspice.simulate(ngspice.header(corner, 1.0) + sizing.netlist(candidate) + SAME_SIGN,
                                   tmp_path / (name + "_clocked"), ["decided", "left"])
        assert clocked["decided"][0] > 0.9
        assert (level > 0.5) == stuck and (clocked["left"][0] > 0.5) == stuck, name


def test_reset_level_fails_without_a_decision(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "RESET_CHECK", sizing.RESET_CHECK.replace("pulse(0 {vdd} 2n", "pulse(0 {vdd} 30n"))
    with pytest.raises(sizing.StudyError, match="exited|reset_v"):
        sizing.reset_level(sizing.CANDIDATES["second_reset"], ngspice.corners()["tt"], 1.0, tmp_path)


# crossed sense stage

EQUAL_LATCH = """
xsense latp latn outp outn vdd 0 sense
vdd vdd 0 1.2
vlatch latp 0 0
vtie latn latp 0
cloadp outp 0 5f
cloadn outn 0 5f
.control
dc vlatch 0 1.2 0.01
let both = v(outp) + v(outn)
let highest_v = vecmax(both)
print highest_v
.endc
.end
"""


def equal_latch_highest(devices, tmp_path, corner="tt"):
    cell = Cell("sense", ports=["latp", "latn", "outp", "outn", "vdd", "vss"])
    cell.devices = devices
    deck = ngspice.header(ngspice.corners()[corner], 1.2) + cell.spice("the test") + EQUAL_LATCH
    return ngspice.simulate(deck, tmp_path, ["highest_v"])["highest_v"][0]


@pytest.mark.parametrize("corner", ["tt", "ff_hot", "ss_cold"])
def test_crossed_sense_holds_both_outputs_low_for_equal_latch_nodes(corner, tmp_path):
    # the sum of both outputs stays under VDD/2 for every equal level of the two latch nodes
    assert equal_latch_highest(topologies.crossed_outputs(Sizes()), tmp_path / "crossed", corner) < 0.6
    # the plain sense inverters raise both outputs there, which is what the crossing removes
    assert equal_latch_highest(comparator.two_inverter_outputs(Sizes()), tmp_path / "plain", corner) > 1.2


# the third attempt

def test_energy_split_sums_to_the_whole(tmp_path):
    total, parts = sizing.energy(sizing.CANDIDATES["third_direct_release"], ngspice.corners()["ff_hot"], tmp_path)
    assert set(parts) == set(sizing.ENERGY_PARTS)
    assert sum(parts.values()) == pytest.approx(total, rel=0.01)
    assert parts["pin"] > 0 and parts["first"] > 0 and parts["second"] > 0


# the input changes sign in the first reset
TWO_CYCLES = "\n" + sizing.frame("19.95n", "25n", "pwl(0 {vdd / 2 + 10m} 24n {vdd / 2 + 10m} 24.1n {vdd / 2 - 10m})",
                                  "pwl(0 {vdd / 2 - 10m} 24n {vdd / 2 - 10m} 24.1n {vdd / 2 + 10m})") + """.control
tran 5p 52n
meas tran first_p find v(outp) at = 26.95n
meas tran first_n find v(outn) at = 26.95n
meas tran second_p find v(outp) at = 51.95n
meas tran second_n find v(outn) at = 51.95n
meas tran decided_n max v(outn) from = 27n to = 47n
.endc
.end
"""


@pytest.mark.parametrize("name", [sizing.CHOSEN, "second_reset_min"])
def test_reset_level_against_two_clocked_cycles(name, tmp_path):
    """The reset level after either sign against a clocked run of two cycles, the second of the opposite sign."""
    candidate, corner = sizing.CANDIDATES[name], ngspice.corners()["ss_cold"]
    levels = sizing.reset_level(candidate, corner, 1.0, tmp_path / "reset")
    deck = ngspice.header(corner, 1.0) + sizing.netlist(candidate) + TWO_CYCLES
    found = ngspice.simulate(deck, tmp_path / "cycles", ["first_p", "first_n", "second_p", "second_n", "decided_n"])
    assert found["decided_n"][0] > 0.5
    clocked = [max(found["first_p"][0], found["first_n"][0]), max(found["second_p"][0], found["second_n"][0])]
    assert clocked == pytest.approx(levels, abs=5e-3)


def test_third_attempt_ranks_on_the_targets_just_past_each():
    figures = dict(ranked_figures(offset_sigma=[4.0, 4.1], energy={"tt": (120.0, {}), "ff_hot": (130.0, {})}),
                   noise={"tt": 0.5})
    misses, largest = sizing.relative_misses(figures, sizing.TARGET_LIMITS)
    assert largest < 1.0
    for row, value in (("decision", {"tt": 2.727}), ("energy", {"tt": (136.35, {})}), ("offset_sigma", [4.242]),
                       ("noise", {"tt": 0.808})):
        misses, largest = sizing.relative_misses(dict(figures, **{row: value}), sizing.TARGET_LIMITS)
        assert misses[row] == pytest.approx(1.01) and largest == misses[row]
    # the limit itself, as the plain ranking reads it
    misses, _ = sizing.relative_misses(dict(figures, noise={"tt": 1.01}), dict(sizing.ROW_LIMITS, noise=1.0))
    assert misses["noise"] == pytest.approx(1.01)


def test_noise_takes_the_worst_in_either_order():
    for order in ({"tt": 0.5, "ss_hot": 0.72}, {"ss_hot": 0.72, "tt": 0.5}):
        misses, _ = sizing.relative_misses(dict(ranked_figures(), noise=order), sizing.TARGET_LIMITS)
        assert misses["noise"] == pytest.approx(0.9)


def test_a_failed_noise_run_ranks_last():
    figures = dict(ranked_figures(), noise={"tt": sizing.StudyError("noise: no balance")})
    assert sizing.relative_misses(figures, sizing.TARGET_LIMITS)[1] == math.inf


@pytest.mark.parametrize("topology, gates", [("feedback", {"WP": "din", "WN": "dip", "CP": "din", "CN": "dip"}),
                                             ("stopped", {"WP": "senn", "WN": "senp"})])
def test_side_switches_cut_the_pair_from_the_tail(topology, gates):
    cell = topologies.schematic(Sizes(), topology)
    found = {device.name: device for device in cell.devices}
    assert {name: found[name].gate for name in gates} == gates
    for device in cell.devices:
        if device.gate == "inp":
            assert (device.drain, device.source) == ("dip", "tailp")
        if device.gate == "inn":
            assert (device.drain, device.source) == ("din", "tailn")
    assert (found["WP"].drain, found["WP"].source) == ("tailp", "tail")
    assert found["T1"].gate == "clk" and "CK2N" not in found
    assert {sizing.branch(name) for name in gates} == {"first"}


def test_drain_levels_of_a_stopped_first_stage(tmp_path):
    """dip wins a 1 mV decision; the full discharge of release leaves both drains near vss at ff_hot."""
    loser, winner = sizing.drain_levels(sizing.CANDIDATES["third_direct_release"], ngspice.corners()["ff_hot"], 1.08,
                                        tmp_path / "release")
    assert loser < 0.05 and winner < 0.05
    loser, winner = sizing.drain_levels(sizing.CANDIDATES["third_feedback"], ngspice.corners()["ff_hot"], 1.08,
                                        tmp_path / "feedback")
    assert loser > 0.9 and winner < 0.05
