import pytest

from phetile import ngspice
from phetile.cells import double_tail_comparator as comparator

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
