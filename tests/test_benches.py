import importlib.util
import math
import os
import subprocess
import sys

import pytest

from phetile import ngspice
from phetile.cells import double_tail_comparator as comparator
from phetile.studies import topologies

from conftest import ROOT, patched_copy, run_in

PORTS = "clk inp inn outp outn vdd vss"


def comparator_netlist():
    return comparator.schematic().spice("the test").replace(
        f".subckt double_tail_comparator {PORTS}", f".subckt real_comparator {PORTS}").replace(
        ".ends double_tail_comparator", ".ends real_comparator")


def wrapped(body):
    """A stand-in comparator built around the real one, for forcing a wrong or missing decision."""
    return comparator_netlist() + f".subckt double_tail_comparator {PORTS}\n{body}\n.ends double_tail_comparator\n"


SWAPPED = "xreal clk inp inn outn outp vdd vss real_comparator"
ALWAYS_OUTP = "vbias forced inp 20m\nxreal clk forced inn outp outn vdd vss real_comparator"
ALWAYS_OUTN = "vbias forced inn 20m\nxreal clk inp forced outp outn vdd vss real_comparator"
NEVER = "xreal vss inp inn outp outn vdd vss real_comparator"
BOTH = "xreal clk inp inn outp spare vdd vss real_comparator\necopy outn vss outp vss 1"
# the loser crosses VDD/2 but never reaches VDD, as a buffer tripping below the latch's balance point would
PARTIAL = "xreal clk inp inn outp spare vdd vss real_comparator\nescaled outn vss outp vss 0.7"


def run(bench, netlist, folder, corner="tt", vdd=1.08):
    table = ngspice.corners()
    deck = ngspice.header(table[corner], vdd) + netlist + ngspice.bench_body(bench)
    return ngspice.simulate(deck, folder, [])


def failure(bench, netlist, folder):
    with pytest.raises(ngspice.SimulationError):
        run(bench, netlist, folder)
    return (folder / "run.log").read_text()


def test_decision_passes_on_the_comparator(tmp_path):
    found = run("decision", comparator.schematic().spice("the test"), tmp_path)
    assert len(found["time_ns"]) == 2
    assert all(0.2 < value < 5 for value in found["time_ns"])


@pytest.mark.parametrize("body, positive, negative", [
    (SWAPPED, "losing output", "losing output"),
    (ALWAYS_OUTP, None, "losing output"),
    (ALWAYS_OUTN, "losing output", None),
    (NEVER, "no output", "no output"),
    (BOTH, "losing output", "no output"),
    (PARTIAL, "losing output", "no output"),
], ids=["swapped", "always_outp", "always_outn", "never", "both", "partial"])
def test_decision_fails_on_a_wrong_or_missing_output(tmp_path, body, positive, negative):
    log = failure("decision", wrapped(body), tmp_path)
    for sign, expected in (("1", positive), ("-1", negative)):
        line = [text for text in log.splitlines() if text.startswith("decision:") and text.endswith(f"sign {sign}")]
        if expected is None:
            assert not line
        else:
            assert line and expected in line[0]


def test_energy_fails_when_the_cycle_is_not_decided(tmp_path):
    assert "not decided" in failure("energy", wrapped(NEVER), tmp_path)
    assert "not decided" in failure("energy", wrapped(SWAPPED), tmp_path / "swapped")
    assert "not decided" in failure("energy", wrapped(PARTIAL), tmp_path / "partial")


# a capacitor charged from vdd while evaluating, with its node on outp, and one charged while in
# reset, so a window of the wrong length misses one of them; the switches of a node never close together, since an overlap would add a crowbar to the hand figure, and
# ron keeps the charging time well above the bench's time step
KNOWN_LOAD = """.model closed sw vt=0.9 vh=0.01 ron=1k roff=1e12
.model closed_low sw vt=-0.3 vh=0.01 ron=1k roff=1e12
.subckt double_tail_comparator clk inp inn outp outn vdd vss
scharge vdd outp clk vss closed
sdrain outp vss vss clk closed_low
cknown outp vss 95f
sreset vdd spare vss clk closed_low
sempty spare vss clk vss closed
cspare spare vss 50f
rlow outn vss 1k
.ends double_tail_comparator
"""


def test_energy_is_c_v_squared_on_a_known_load(tmp_path):
    vdd = 1.2
    found = run("energy", KNOWN_LOAD, tmp_path, vdd=vdd)

    # the deck's own 5 fF load sits on outp beside the 95 fF capacitor
    hand = (95e-15 + 5e-15 + 50e-15) * vdd ** 2 * 1e15
    assert found["per_comparison_fj"][0] == pytest.approx(hand, rel=0.02)


def test_energy_reads_a_static_load_as_i_v_t(tmp_path):
    """A resistor across the supply inside the block adds V^2/R over the 10 ns window."""
    vdd, resistance = 1.2, 120e3
    plain = run("energy", wrapped("xreal clk inp inn outp outn vdd vss real_comparator"), tmp_path / "plain", vdd=vdd)
    loaded = run("energy", wrapped(f"xreal clk inp inn outp outn vdd vss real_comparator\nrstatic vdd vss {resistance:g}"),
                 tmp_path / "loaded", vdd=vdd)
    added = loaded["per_comparison_fj"][0] - plain["per_comparison_fj"][0]
    assert added == pytest.approx(vdd / resistance * vdd * 10e-9 * 1e15, rel=0.02)


def test_energy_counts_the_charge_of_the_clock_pin(tmp_path):
    """10 fF on clk inside the block costs C VDD^2 from a real clock driver, though the ideal source takes it back."""
    vdd = 1.2
    plain = run("energy", wrapped("xreal clk inp inn outp outn vdd vss real_comparator"), tmp_path / "plain", vdd=vdd)
    loaded = run("energy", wrapped("xreal clk inp inn outp outn vdd vss real_comparator\ncclock clk vss 10f"),
                 tmp_path / "loaded", vdd=vdd)
    added = loaded["per_comparison_fj"][0] - plain["per_comparison_fj"][0]
    assert added == pytest.approx(10e-15 * vdd ** 2 * 1e15, rel=0.02)


# offset search

# the offset deck reads the threshold of xa1, so every stand-in carries one
PROBE = "xa1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1"


def probed(netlist):
    return netlist.replace(".ends double_tail_comparator", PROBE + "\n.ends double_tail_comparator")


def offset(netlist, folder, corner="tt", vdd=1.2, seed=None):
    table = ngspice.corners()
    deck = ngspice.header(table[corner], vdd, seed) + netlist + ngspice.bench_body("offset")
    return ngspice.simulate(deck, folder, ["input_mv", "bracket_mv", "ties"])


# the mismatch check that signoff runs after each offset search

def mismatch(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "offset_mismatch.py")], capture_output=True,
                          text=True, timeout=60, env={**os.environ, "SIGNOFF_DIR": str(folder)})


@pytest.fixture(scope="module")
def seeded_search(tmp_path_factory):
    folder = tmp_path_factory.mktemp("seeded")
    netlist = comparator.schematic().spice("the test")
    found = offset(netlist, folder, seed=3)
    (folder / "cells.spice").write_text(netlist)
    return folder, found


def copy_run(source, folder, log=None, netlist=None):
    folder.mkdir()
    (folder / "run.log").write_text(log if log is not None else (source / "run.log").read_text())
    (folder / "cells.spice").write_text(netlist if netlist is not None else (source / "cells.spice").read_text())
    return folder


def test_offset_holds_the_mismatch_draw_across_reset(seeded_search):
    folder, found = seeded_search
    assert found["ties"] == [0] and found["bracket_mv"][0] < 0.1
    result = mismatch(folder)
    assert result.returncode == 0, result.stderr
    figures = ngspice.figures(result.stdout)
    assert figures["vth_first_mv"] == figures["vth_last_mv"] and figures["vth_first_mv"][0] != 0


def last_table_changed(log):
    head, tail = log.split("mismatch: delvto at the last step")
    line = next(line for line in tail.splitlines() if line.split()[:1] == ["delvto"])
    words = line.split()
    changed = line.replace(words[1], f"{float(words[1]) + 1e-6:.6g}", 1)
    return head + "mismatch: delvto at the last step" + tail.replace(line, changed, 1)


def test_a_changed_draw_fails_the_sample(seeded_search, tmp_path):
    source, _ = seeded_search
    folder = copy_run(source, tmp_path / "run", log=last_table_changed((source / "run.log").read_text()))
    result = mismatch(folder)
    assert result.returncode == 1 and "changed between steps" in result.stderr


def first_row(log, change):
    """The log with the first delvto row of its first table changed."""
    line = next(line for line in log.splitlines() if line.split()[:1] == ["delvto"])
    return log.replace(line, change(line), 1)


@pytest.mark.parametrize("damage, says", [
    (lambda log: log.replace("mismatch: delvto at the first step", ""), "no table"),
    (lambda log: first_row(log, lambda line: line + " 0.001"), "values follows"),
    (lambda log: first_row(log, lambda line: line.replace(line.split()[1], "nokit", 1)), "reads"),
], ids=["no_table", "long_row", "garbled"])
def test_a_missing_or_garbled_table_fails(seeded_search, tmp_path, damage, says):
    source, _ = seeded_search
    folder = copy_run(source, tmp_path / "run", log=damage((source / "run.log").read_text()))
    result = mismatch(folder)
    assert result.returncode == 1 and says in result.stderr


def test_a_table_short_of_a_device_fails(seeded_search, tmp_path):
    source, _ = seeded_search
    netlist = (source / "cells.spice").read_text().replace(".ends double_tail_comparator",
                                                            "XEXTRA vss vss vss vss sky130_fd_pr__nfet_01v8_lvt "
                                                            "L=0.35 W=1\n.ends double_tail_comparator")
    result = mismatch(copy_run(source, tmp_path / "run", netlist=netlist))
    assert result.returncode == 1 and "devices of the comparator" in result.stderr


def test_a_netlist_without_an_input_device_fails(seeded_search, tmp_path):
    source, _ = seeded_search
    netlist = (source / "cells.spice").read_text().replace(" inp ", " inq ")
    result = mismatch(copy_run(source, tmp_path / "run", netlist=netlist))
    assert result.returncode == 1 and "gate on inp" in result.stderr


def test_the_input_device_is_found_inside_the_comparator_only():
    spec = importlib.util.spec_from_file_location("offset_mismatch", ROOT / "benches" / "offset_mismatch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    netlist = (".subckt other a inp b vss\nX9 a inp b vss sky130_fd_pr__nfet_01v8_lvt\n.ends other\n"
               ".subckt double_tail_comparator clk inp inn outp outn vdd vss\n"
               "X3 dip inp tail vdd sky130_fd_pr__pfet_01v8_lvt\nX7 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt\n"
               ".ends double_tail_comparator\n")
    assert module.input_device(netlist) == "xdut.x7"


@pytest.mark.parametrize("node, shift", [("inp", 20), ("inn", -20)])
def test_offset_reads_a_known_shift_with_its_sign(tmp_path, node, shift):
    # 20 mV added to one input inside the block must be cancelled by the opposite input at the bench;
    # both runs carry 0.37 mV more, so that no step of the nominal devices lands exactly on the balance
    def shifted(millivolts, where):
        ports = {"inp": "inp", "inn": "inn", where: "forced"}
        return probed(wrapped(f"vshift forced {where} {millivolts}m\n"
                              f"xreal clk {ports['inp']} {ports['inn']} outp outn vdd vss real_comparator"))
    found = offset(shifted(20.37 if node == "inp" else 20 - 0.37, node), tmp_path)
    plain = offset(shifted(0.37 if node == "inp" else -0.37, node), tmp_path / "plain")
    assert found["input_mv"][0] - plain["input_mv"][0] == pytest.approx(-shift, abs=0.2)


def test_nominal_comparator_at_its_balance_fails_the_sample(tmp_path):
    # with no mismatch the 0 V step is the drawn latch's balance point, and both outputs rise
    # because its plain sense inverters trip below it
    drawn = topologies.schematic(comparator.DRAWN, "release")
    with pytest.raises(ngspice.SimulationError):
        offset(drawn.spice("the test"), tmp_path)
    assert "both outputs crossed VDD/2 at step 2" in (tmp_path / "run.log").read_text()


# a clocked ideal comparator that stays undecided for inputs between low and high (mV)
def dead_zone(low, high):
    return f""".subckt double_tail_comparator clk inp inn outp outn vdd vss
bplus outp vss v = v(clk) * ((v(inp) - v(inn)) > {high}m ? 1 : 0)
bminus outn vss v = v(clk) * ((v(inp) - v(inn)) < {low}m ? 1 : 0)
.ends double_tail_comparator
"""


def test_tie_under_half_a_millivolt_ends_the_search(tmp_path):
    # the search reaches 0.195 mV with a bracket of 0.39 mV
    found = offset(probed(dead_zone(0.15, 0.25)), tmp_path)
    assert found["ties"] == [1]
    assert found["bracket_mv"][0] == pytest.approx(0.390625)
    assert found["input_mv"][0] == pytest.approx(0.1953125)


def test_tie_over_half_a_millivolt_fails_the_sample(tmp_path):
    # the search reaches 0.39 mV with a bracket of 0.78 mV
    with pytest.raises(ngspice.SimulationError):
        offset(probed(dead_zone(0.3, 0.5)), tmp_path)
    assert "undecided at step" in (tmp_path / "run.log").read_text()


@pytest.mark.parametrize("body, says", [
    (NEVER, "+200 mV was not decided"),
    (SWAPPED, "+200 mV was not decided"),
    (BOTH, "both outputs crossed"),
], ids=["never", "swapped", "both"])
def test_offset_fails_a_broken_comparator(tmp_path, body, says):
    with pytest.raises(ngspice.SimulationError):
        offset(probed(wrapped(body)), tmp_path)
    assert says in (tmp_path / "run.log").read_text()


# yield

def resolved(netlist, folder, corner="tt", vdd=1.2):
    return run("yield", netlist, folder, corner, vdd)["resolved"]


# an ideal comparator whose winner rises through an RC of tau from the clock edge
def slow(tau_ns):
    return f""".subckt double_tail_comparator clk inp inn outp outn vdd vss
bplus drivep vss v = v(clk) * ((v(inp) - v(inn)) > 0 ? 1 : 0)
bminus driven vss v = v(clk) * ((v(inp) - v(inn)) < 0 ? 1 : 0)
rplus drivep outp 1k
rminus driven outn 1k
cplus outp vss {tau_ns}p
cminus outn vss {tau_ns}p
.ends double_tail_comparator
"""


def test_yield_resolves_the_comparator(tmp_path):
    assert resolved(comparator.schematic().spice("the test"), tmp_path) == [1]


@pytest.mark.parametrize("tau_ns, expected", [(7.0, 1), (7.4, 0)])
def test_yield_holds_the_5_ns_window(tmp_path, tau_ns, expected):
    # the deck's own 5 fF adds 0.005 ns; the winner crosses VDD/2 at tau ln 2, 4.86 ns or 5.13 ns
    assert resolved(slow(tau_ns - 0.005), tmp_path) == [expected]


@pytest.mark.parametrize("body", [SWAPPED, NEVER, BOTH, PARTIAL], ids=["swapped", "never", "both", "partial"])
def test_wrong_output_counts_zero_without_voiding_the_run(tmp_path, body):
    assert resolved(wrapped(body), tmp_path) == [0]


# the planted half-width fault, applied to a copy as signoff applies it

def faulted_layout(tmp_path):
    copy = patched_copy(tmp_path, "half_width.patch")
    return run_in(copy, "from phetile.cells import double_tail_comparator as c; "
                        "print(c.layout().spice('the fault'), end='')")


@pytest.mark.xfail(strict=True, reason=(
    "the redrawn core lists its devices in another order, so sample 1's draws land on other devices "
    "and its clean offset is 8.06 mV, past the 5 mV limit without the fault"))
def test_half_width_fault_moves_the_offset_past_the_limit(tmp_path):
    faulted = offset(faulted_layout(tmp_path), tmp_path / "faulted", seed=1)["input_mv"][0]
    clean = offset(comparator.layout().spice("the test"), tmp_path / "clean", seed=1)["input_mv"][0]
    assert abs(clean) < 5 < faulted - clean


def test_half_width_fault_moves_the_nominal_offset_past_the_limit(tmp_path):
    faulted = offset(faulted_layout(tmp_path), tmp_path / "faulted")["input_mv"][0]
    clean = offset(comparator.layout().spice("the test"), tmp_path / "clean")["input_mv"][0]
    assert abs(clean) < 5 < faulted - clean


# recovery after a full-scale input

def recovery(netlist, folder, corner="tt", vdd=1.08):
    return run("recovery", netlist, folder, corner, vdd)


# an ideal comparator whose outputs rise at once and fall through an RC of tau after the clock falls
def held(tau_ns):
    return f""".subckt double_tail_comparator clk inp inn outp outn vdd vss
bplus drivep vss v = v(clk) * ((v(inp) - v(inn)) > 0 ? 1 : 0)
bminus driven vss v = v(clk) * ((v(inp) - v(inn)) < 0 ? 1 : 0)
bchargep vss outp i = v(drivep) > v(outp) ? (v(drivep) - v(outp)) / 10 : (v(drivep) - v(outp)) / {tau_ns}k
bchargen vss outn i = v(driven) > v(outn) ? (v(driven) - v(outn)) / 10 : (v(driven) - v(outn)) / {tau_ns}k
cplus outp vss 1p
cminus outn vss 1p
.ends double_tail_comparator
"""


def test_recovery_passes_on_the_comparator(tmp_path):
    found = recovery(comparator.schematic().spice("the test"), tmp_path)
    assert found["correct"] == [1] and found["edge_fraction"][0] < 0.05
    assert len(found["time_ns"]) == 4 and all(0.2 < value < 5 for value in found["time_ns"])


@pytest.mark.parametrize("tau_ns, expected", [(7.0, 1), (7.45, 0)])
def test_recovery_holds_the_outputs_at_the_next_edge(tmp_path, tau_ns, expected):
    # the decay starts halfway down the clock's fall, at 7.025 ns, and the edge is timed at 12.025 ns, so the
    # winner stands at exp(-5 / tau) of VDD there, 0.490 or 0.511; the deck's 5 fF adds 0.5 % to tau
    found = recovery(held(tau_ns / 1.005), tmp_path)
    assert found["edge_fraction"][0] == pytest.approx(math.exp(-5 / tau_ns), abs=0.003)
    assert found["correct"] == [expected]


@pytest.mark.parametrize("tau_ns, expected", [(7.0, 1), (7.4, 0)])
def test_recovery_holds_the_next_decision_to_the_evaluation(tmp_path, tau_ns, expected):
    # the winner crosses VDD/2 at tau ln 2 after the edge, 4.86 ns or 5.13 ns, against 5 ns to reset
    assert recovery(slow(tau_ns - 0.005), tmp_path)["correct"] == [expected]


@pytest.mark.parametrize("body", [SWAPPED, ALWAYS_OUTP, NEVER, BOTH], ids=["swapped", "always_outp", "never", "both"])
def test_recovery_counts_a_wrong_decision_without_voiding_the_run(tmp_path, body):
    found = recovery(wrapped(body), tmp_path)
    assert found["correct"] == [0] and "edge_fraction" in found
