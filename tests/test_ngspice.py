import pytest

from phetile import ngspice


# corners and kit

def test_corners_come_from_the_locked_table():
    table = ngspice.corners()
    assert set(table) == {"tt", "ss_cold", "ss_hot", "ff_hot"}
    assert table["ss_cold"] == {"process": "ss", "temp": -40.0, "res": "high", "cap": "high"}


def test_missing_or_garbled_corner_table_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="cannot read"):
        ngspice.corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(ngspice.SimulationError, match="cannot read"):
        ngspice.corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(ngspice.SimulationError, match="no corners"):
        ngspice.corners(empty)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(ngspice.SimulationError, match="lacks"):
        ngspice.corners(partial)


def test_kit_coefficients():
    assert ngspice.coefficients() == {"nfet_01v8_lvt": pytest.approx(5.456e-3), "pfet_01v8_lvt": pytest.approx(1.089e-2)}


def test_mismatch_is_drawn_only_for_a_seed():
    corner = ngspice.corners()["tt"]
    nominal = ngspice.header(corner, 1.2)
    sample = ngspice.header(corner, 1.2, seed=7)
    assert ".param MC_MM_SWITCH=0" in nominal and ".param MC_MM_SWITCH=1" not in nominal
    assert ".param MC_MM_SWITCH=1" in sample and ".option seed=7" in sample


# runs

def test_figures_reads_print_and_meas_lines():
    text = "time_ns = 2.0507800000e+00\nt_win               =  1.407578e-08\nloser_peak = 7.9e-04 at=  1.4e-08\ntime_ns = 3\n"
    assert ngspice.figures(text) == {"time_ns": [2.05078, 3.0], "t_win": [1.407578e-08], "loser_peak": [7.9e-04]}
    assert ngspice.figures("time_ns = failed\nError: no such vector\n") == {}


def test_simulate_fails_on_errors_exit_codes_and_missing_figures(tmp_path):
    base = "* test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n{body}\n.endc\n.end\n"
    assert ngspice.simulate(base.format(body="print v(a)"), tmp_path / "good", []) == {}
    assert ngspice.simulate(base.format(body="let x = 2\nprint x"), tmp_path / "good2", ["x"]) == {"x": [2.0]}
    with pytest.raises(ngspice.SimulationError, match="not printed"):
        ngspice.simulate(base.format(body="let x = 2\nprint x"), tmp_path / "missing", ["time_ns"])
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        ngspice.simulate(base.format(body="quit 1"), tmp_path / "quit", [])
    with pytest.raises(ngspice.SimulationError, match="reported"):
        ngspice.simulate(base.format(body="meas op nothing find v(b)\nlet y = nothing + 1\nprint y"), tmp_path / "error", [])
