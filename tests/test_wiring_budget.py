import pytest

from phetile.cells import double_tail_comparator as comparator
from phetile.checks import wiring_budget
from phetile.wiring import COMPACT_WIRING, WiringError

WITHIN = {"dip": 2.6, "din": 2.6, "latp": 1.9, "latn": 1.9, "senp": 1.4, "senn": 1.4, "outp": 1.4, "outn": 1.4,
          "tail": 4.0, "clkb": 1.9}


def netlist(tmp_path, values, coupling=None, first="dip"):
    """Each net's wiring to vss, and dip's and din's coupling to tail, in the order given."""
    coupling = coupling if coupling is not None else {"dip": 0.3, "din": 0.3}
    lines = [f"Cw{index} {net} vss {value}f" for index, (net, value) in enumerate(values.items())]
    for index, (net, value) in enumerate(coupling.items()):
        pair = (net, "tail") if first == "dip" else ("tail", net)
        lines.append(f"Cc{index} {pair[0]} {pair[1]} {value}f")
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell " + " ".join(values) + " vss\n" + "\n".join(lines) + "\n.ends cell\n")
    return path


def budgets():
    return wiring_budget.budgets()


def test_the_budgets_are_the_compact_models_nets_that_the_design_has():
    assert budgets() == {net: value for net, value in COMPACT_WIRING.items() if net != "clkd"}
    release = comparator.Cell("release", devices=comparator.release(comparator.Sizes()))
    assert "clkd" in wiring_budget.budgets(release)


def test_wiring_within_every_budget_passes(tmp_path):
    lines, failures = wiring_budget.check(netlist(tmp_path, WITHIN), budgets())
    assert failures == {} and len(lines) == len(budgets()) + 2


@pytest.mark.parametrize("net", ["dip", "latn", "outp", "tail", "clkb"])
def test_a_net_just_past_its_budget_fails_and_one_at_it_passes(tmp_path, net):
    # each value to ground is the net's whole wiring, less the tail coupling that dip, din and tail carry
    extra = {"dip": 0.3, "din": 0.3, "tail": 0.6}.get(net, 0.0)
    at = dict(WITHIN, **{net: round(COMPACT_WIRING[net] - extra, 3)})
    assert wiring_budget.check(netlist(tmp_path, at), budgets())[1] == {}
    past = dict(WITHIN, **{net: round(COMPACT_WIRING[net] - extra + 0.002, 3)})
    failures = wiring_budget.check(netlist(tmp_path, past), budgets())[1]
    assert list(failures) == [f"wiring:{net}"]


@pytest.mark.parametrize("order", ["dip", "tail"])
@pytest.mark.parametrize("drain", ["dip", "din"])
def test_drain_to_tail_coupling_just_past_its_budget_fails_in_either_order(tmp_path, order, drain):
    values = dict(WITHIN, **{drain: 2.0})
    coupling = {"dip": 0.3, "din": 0.3, drain: 0.501}
    failures = wiring_budget.check(netlist(tmp_path, values, coupling, first=order), budgets())[1]
    assert list(failures) == [f"wiring:{drain}-tail"]
    coupling[drain] = 0.5
    assert wiring_budget.check(netlist(tmp_path, values, coupling, first=order), budgets())[1] == {}


def test_a_net_missing_from_the_netlist_fails(tmp_path):
    values = {net: value for net, value in WITHIN.items() if net != "senn"}
    failures = wiring_budget.check(netlist(tmp_path, values), budgets())[1]
    assert list(failures) == ["wiring:senn"] and "not in" in failures["wiring:senn"]


def test_a_garbled_capacitor_line_fails(tmp_path, capsys):
    path = netlist(tmp_path, WITHIN)
    path.write_text(path.read_text().replace("Cw0 dip vss 2.6f", "Cw0 dip vss 2.6q"))
    with pytest.raises(WiringError):
        wiring_budget.check(path, budgets())
    empty = tmp_path / "pending"
    empty.write_text("")
    assert wiring_budget.main([str(path), "--pending", str(empty)]) == 1
    assert "wiring check failed" in capsys.readouterr().out


def test_a_listed_miss_passes_and_a_stale_row_fails(tmp_path):
    past = dict(WITHIN, latp=2.5)
    pending = tmp_path / "pending"
    pending.write_text("wiring:latp   the latch node's joins run the core's height\n")
    assert wiring_budget.main([str(netlist(tmp_path, past)), "--pending", str(pending)]) == 0
    assert wiring_budget.main([str(netlist(tmp_path, WITHIN)), "--pending", str(pending)]) == 1
