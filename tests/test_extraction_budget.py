import json
from dataclasses import replace

import pytest

from phetile import ngspice
from phetile.studies import extraction_budget as budget
from phetile.studies import sizing, topologies

CANDIDATE = sizing.CANDIDATES[sizing.CHOSEN]


def schematic():
    return topologies.schematic(CANDIDATE.sizes, CANDIDATE.topology)


def fingers(cell, swap=("A", "QP")):
    """The schematic as Magic writes it: one line a finger, numbered, some with source and drain swapped,
    and the candidate's wiring as capacitors to vss."""
    lines, number = [".subckt double_tail_comparator clk inp inn outp outn vdd vss"], 0
    nets = {getattr(device, role) for device in cell.devices for role in ("drain", "gate", "source")}
    for device in cell.devices:
        model = f"sky130_fd_pr__{device.kind}"
        for _ in range(device.nf):
            drain, source = device.drain, device.source
            if device.name.startswith(swap):
                drain, source = source, drain
            lines.append(f"X{number} {drain} {device.gate} {source} {device.body} {model} "
                         f"ad={device.ad * 1e-6 / device.nf:.6g} pd={device.pd / 1000 / device.nf:.6g} "
                         f"as={device.as_ * 1e-6 / device.nf:.6g} ps={device.ps / 1000 / device.nf:.6g} "
                         f"w={device.w / device.nf / 1000:g} l={device.l / 1000:g}")
            number += 1
    lines += [f"C{index} {net} vss {value:g}f"
              for index, (net, value) in enumerate(sorted(CANDIDATE.wiring.items())) if net in nets]
    return "\n".join(lines + [".ends double_tail_comparator"]) + "\n"


def test_every_finger_goes_to_its_group():
    cell = schematic()
    members = budget.assign(budget.devices(fingers(cell)), cell)
    assert len(members["A"]) == 8 and len(members["B"]) == 8
    assert all(len(names) == 1 for group, names in members.items() if group not in ("A", "B"))
    assert "D" not in members


def test_the_schematic_netlist_reads_as_well():
    cell = schematic()
    members = budget.assign(budget.devices(cell.spice("test")), cell)
    assert members["A"] == ["A1", "A2", "A3", "A4"]
    assert members["QP"] == ["QP"]


def test_a_garbled_device_line_fails():
    text = fingers(schematic()).replace(" sky130_fd_pr__nfet_01v8_lvt", " sky130_fd_pr__nfet_01v8_lvt junk", 1)
    with pytest.raises(budget.BudgetError, match="line 2"):
        budget.devices(text)


def test_a_device_without_its_width_fails():
    text = fingers(schematic()).replace(" w=2 l=", " l=", 1)
    with pytest.raises(budget.BudgetError, match="numeric w and l"):
        budget.devices(text)


def test_a_device_of_another_kit_fails():
    text = fingers(schematic()).replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nokit", 1)
    with pytest.raises(budget.BudgetError, match="nokit"):
        budget.devices(text)


def test_a_netlist_without_devices_fails():
    with pytest.raises(budget.BudgetError, match="no device"):
        budget.devices(".subckt x a b\nC0 a b 1f\n.ends x\n")


def test_a_device_that_the_schematic_lacks_fails():
    cell = schematic()
    extra = "X99 latp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35\n.ends"
    text = fingers(cell).replace(".ends", extra, 1)
    with pytest.raises(budget.BudgetError, match="X99"):
        budget.assign(budget.devices(text), cell)


def test_a_group_missing_from_the_extraction_fails():
    cell = schematic()
    text = "\n".join(line for line in fingers(cell).splitlines() if line.split()[1:4] != ["dip", "clk", "vdd"])
    with pytest.raises(budget.BudgetError, match="group RP"):
        budget.assign(budget.devices(text), cell)


def test_a_group_short_of_its_area_fails():
    cell = schematic()
    text = fingers(cell)
    first = next(line for line in text.splitlines() if line.split()[1:4] == ["tail", "inp", "dip"])
    with pytest.raises(budget.BudgetError, match="group A"):
        budget.assign(budget.devices(text.replace(first + "\n", "")), cell)


def test_a_narrower_finger_fails_the_area():
    cell = schematic()
    text = fingers(cell)
    first = next(line for line in text.splitlines() if line.split()[1:4] == ["tail", "clk", "vss"])
    with pytest.raises(budget.BudgetError, match="group T1"):
        budget.assign(budget.devices(text.replace(first, first.replace("w=2 ", "w=1.99 "))), cell)


def test_two_groups_on_the_same_nets_fail():
    cell = schematic()
    twin = next(device for device in cell.devices if device.name == "QP")
    cell.devices.append(replace(twin, name="ZP"))
    with pytest.raises(budget.BudgetError, match="QP and ZP"):
        budget.assign(budget.devices(fingers(schematic())), cell)


def test_shift_lines_name_each_finger_of_the_group():
    cell = schematic()
    extracted = budget.devices(fingers(cell))
    members = budget.assign(extracted, cell)
    lines = budget.shift_lines(extracted, members, {"RP": -0.01})
    (name,) = members["RP"]
    assert lines == (f"let shifted = @m.xdut.x{name}.msky130_fd_pr__pfet_01v8_lvt[delvto] + (-0.01)\n"
                     f"alter @m.xdut.x{name}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&shifted\n")
    with pytest.raises(budget.BudgetError, match="group ZZ"):
        budget.shift_lines(extracted, members, {"ZZ": 0.01})


def saved(tmp_path, text="netlist\n", total=4.9):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    path = tmp_path / "budget.json"
    path.write_text(json.dumps({"sha256": budget.digest(text), "budgets": {"tt_vdd_1.2": {"total_mv": total}}}))
    return path, netlist


def test_a_saved_budget_of_the_same_netlist_loads(tmp_path):
    path, netlist = saved(tmp_path)
    assert budget.load(path, netlist)["budgets"]["tt_vdd_1.2"]["total_mv"] == 4.9


def test_a_budget_of_another_extraction_fails(tmp_path):
    path, netlist = saved(tmp_path)
    netlist.write_text("netlist, extracted again\n")
    with pytest.raises(budget.BudgetError, match="another extraction"):
        budget.load(path, netlist)


@pytest.mark.parametrize("total", [0.0, -1.0, float("nan"), "4.9"])
def test_a_budget_without_a_positive_total_fails(tmp_path, total):
    path, netlist = saved(tmp_path, total=total)
    with pytest.raises(budget.BudgetError, match="positive total"):
        budget.load(path, netlist)


def test_a_garbled_or_missing_budget_fails(tmp_path):
    path, netlist = saved(tmp_path)
    path.write_text("{not json")
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.load(path, netlist)
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.load(tmp_path / "none.json", netlist)
    path.write_text(json.dumps({"budgets": {}}))
    with pytest.raises(budget.BudgetError, match="not a budget"):
        budget.load(path, netlist)


def test_sensitivity_on_a_netlist_matches_the_study_on_its_schematic(tmp_path):
    """The pair's shift through the extraction's path, a finger a line with source and drain swapped,
    against the study's on its nf=2 schematic."""
    cell = schematic()
    corner = ngspice.corners()["tt"]
    text = fingers(cell)
    extracted = budget.devices(text)
    members = budget.assign(extracted, cell)
    plus = budget.offset(text, extracted, members, corner, 1.2, tmp_path / "plus", {"A": 0.01})
    minus = budget.offset(text, extracted, members, corner, 1.2, tmp_path / "minus", {"A": -0.01})
    _, _, study = sizing.sensitivity_job((CANDIDATE, corner, 1.2, "A", "A", 0.01))
    assert (plus - minus) / 20 == pytest.approx(study, rel=0.02)
    assert abs(study) > 0.5
