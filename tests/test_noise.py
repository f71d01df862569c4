import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from phetile import ngspice, noise
from phetile.ngspice import simulate

from conftest import ROOT

VDD = 1.2
TEMP = 27.0

# noiseless drain load of the device benches, one pole on d and a second on f
LOAD = 10e-6
POLE = 250e6
DEVICE_RUN = 2e-6
SETTLED = 50 / (2 * math.pi * POLE)


def noise_run(title, body, folder, stop, probes, after):
    """A transient of the given circuit at NT, read at its own steps, and each probe's samples after settling."""
    simulate(f"""* {title}
.option interp
{body}.control
tran {noise.NT:g} {stop:g}
wrdata waves.txt {" ".join(probes)}
let done = 1
print done
.endc
.end
""", folder, ["done"])
    return settled_columns(Path(folder) / "waves.txt", after=after)


def settled_columns(path, after=0.0):
    table = numpy.loadtxt(path)
    kept = table[:, 0] > after
    return [table[kept, index] for index in range(1, table.shape[1], 2)]


def bench_command(*args):
    return subprocess.run([sys.executable, "-m", "phetile.noise", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    subprocess.run([sys.executable, "-m", "phetile.cells.double_tail_comparator", str(folder)], cwd=ROOT,
                   check=True, capture_output=True, timeout=120)
    return (folder / "double_tail_comparator.spice").read_text()


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("header") / "tt.spice"
    path.write_text(ngspice.header(ngspice.corners()["tt"], VDD))
    return str(path)


@pytest.fixture(scope="module")
def zero_run(schematic, header, tmp_path_factory):
    every = noise.devices(schematic)
    base = noise.run_waves("zero", header, schematic, tmp_path_factory.mktemp("zero"), 0.0,
                           noise.SETTLE_CYCLES + 1, noise.nets_of(every))
    return base, noise.instants(*base, VDD, first=noise.first_clock(every), crossed=True)


def gate_source(kind, folder, node, rms, stop):
    """A white source from node to ground: the bench's own table, or ngspice's trnoise for comparison."""
    if kind == "trnoise":
        return f"vnoise {node} 0 dc 0 trnoise({rms:.6g} {noise.NT:g} 0 0)\n"
    table = noise.white_table(folder / noise.TABLE, [SimpleNamespace(name="vnoise", rms=rms)], stop)
    return "\n".join(noise.table_model("noise", table, [f"%vd({node} 0)"])) + "\n"


# resistor noise into a capacitor

@pytest.mark.parametrize("kind", ["table", "trnoise"])
def test_resistor_source_gives_kt_over_c(tmp_path, kind):
    resistance, capacitance = 10e3, 0.1e-12
    assert 1 / (2 * math.pi * resistance * capacitance) < 0.01 / (2 * noise.NT)

    # 6 us holds 6000 time constants, so the variance is estimated within about 2 % rms
    stop = 6e-6
    density = 4 * noise.kt(TEMP) * resistance
    rms = noise.amplitude(density)
    body = f"{gate_source(kind, tmp_path, 'n', rms, stop)}rseries n c {resistance:g}\ncnode c 0 {capacitance:g}\n"

    # trnoise is read at its own draws, because ngspice interpolates between them and the variance
    # there falls to 2/3 of NA^2; the table sets no time points, so its draws are read from the table
    source, node = noise_run("resistor noise into a capacitor", body, tmp_path, stop, ["v(n)", "v(c)"],
                             after=20 * resistance * capacitance)
    if kind == "table":
        source = numpy.loadtxt(tmp_path / noise.TABLE)[:, 1]
    assert source.var() == pytest.approx(density / (2 * noise.NT), rel=0.1)
    assert node.var() == pytest.approx(noise.kt(TEMP) / capacitance, rel=0.1)


# one device at its sizing point, .noise against the sized source

def sizing_point(schematic, header, zero_run, name, folder):
    """A device sized as the bench sizes it, with the gate source it would have alone."""
    base, points = zero_run
    for group, members in noise.grouped(noise.devices(schematic)).items():
        for device in members:
            if device.name == name:
                instant = noise.edge(noise.SETTLE_CYCLES) + points[noise.SIZED_AT[group]]
                terminals = noise.bias(*base, instant, device)
                source = noise.size_source(device, terminals, header, TEMP, folder / "sizing", group)
                return device, terminals, source, noise.bundles([source])[0].rms
    raise AssertionError(f"{name} is in no sized group")


def drain_current(device, terminals, header, folder):
    deck = f"""* {device.name} drain current
.include {header}
xm d g s b {device.model} {device.parameters}
vg g 0 dc {terminals['gate']:.6f}
vd d 0 dc {terminals['drain']:.6f}
vs s 0 dc {terminals['source']:.6f}
vb b 0 dc {terminals['body']:.6f}
.control
op
let drain_current = -i(vd)
print drain_current
.endc
.end
"""
    return simulate(deck, folder, ["drain_current"])["drain_current"][0]


def loaded(device, terminals, current):
    capacitance = LOAD / (2 * math.pi * POLE)
    return f"""xm d gn s b {device.model} {device.parameters}
vg g 0 dc {terminals['gate']:.6f} ac 1
vs s 0 dc {terminals['source']:.6f}
vb b 0 dc {terminals['body']:.6f}
vx x 0 dc {terminals['drain'] + current / LOAD:.6f}
gload d x d x {LOAD:g}
cload d 0 {capacitance:g}
gbuffer 0 f d 0 {LOAD:g}
gfilter f 0 f 0 {LOAD:g}
cfilter f 0 {capacitance:g}
"""


def analysis_variances(circuit, header, folder):
    band = f"dec 40 {1 / DEVICE_RUN:g} {1 / (2 * noise.NT):g}"
    deck = f"""* loaded device, .noise
.include {header}
vshort gn g 0
{circuit}.control
noise v(d) vg {band}
setplot noise2
let total_d = onoise_total
print total_d
noise v(f) vg {band}
setplot noise4
let total_f = onoise_total
print total_f
.endc
.end
"""
    found = simulate(deck, folder, ["total_d", "total_f"])
    return {"d": found["total_d"][0] ** 2, "f": found["total_f"][0] ** 2}


def transient_variances(circuit, header, folder, rms, stop=DEVICE_RUN):
    folder.mkdir(parents=True, exist_ok=True)
    table = noise.white_table(folder / noise.TABLE, [SimpleNamespace(name="vnoise", rms=rms)], stop)
    source = noise.table_model("noise", table, ["%vd(gn g)"])
    body = f".include {header}\n{source[0]}\n{source[1]}\n{circuit}"
    drain, filtered = noise_run("loaded device, sized gate source", body, folder, stop, ["v(d)", "v(f)"], SETTLED)
    return {"d": drain.var(), "f": filtered.var()}


def agrees(transient, analysis):
    return abs(transient / analysis - 1) < 0.2


@pytest.fixture(scope="module")
def device_bench(schematic, header, zero_run, tmp_path_factory):
    built = {}

    def bench(name):
        if name not in built:
            folder = tmp_path_factory.mktemp(name)
            device, terminals, source, rms = sizing_point(schematic, header, zero_run, name, folder)
            circuit = loaded(device, terminals, drain_current(device, terminals, header, folder / "op"))
            built[name] = {"circuit": circuit, "source": source, "rms": rms,
                           "analysis": analysis_variances(circuit, header, folder / "noise"),
                           "transient": transient_variances(circuit, header, folder / "tran", rms)}
        return built[name]
    return bench


# f sits behind a second pole, where the gate source's coupling through the gate-drain
# capacitance no longer adds to the drain noise; at the second attempt's point XA1's d read 2.8 times
# the variance of .noise through that coupling, and at the third attempt's point it agrees
@pytest.mark.parametrize("name, node", [
    ("XA1", "d"),
    ("XA1", "f"),
    ("XLNP", "d"),
    ("XLNP", "f"),
])
def test_noise_analysis_against_transient(device_bench, name, node):
    bench = device_bench(name)
    transient, analysis = bench["transient"][node], bench["analysis"][node]
    assert agrees(transient, analysis), f"transient {transient:.4g} V^2, .noise {analysis:.4g} V^2"


@pytest.mark.parametrize("wrong", [
    pytest.param(lambda density, nt: 2 * math.sqrt(density / (2 * nt)), id="twice_na"),
    pytest.param(lambda density, nt: 0.5 * math.sqrt(density / (2 * nt)), id="half_na"),
    pytest.param(lambda density, nt: math.sqrt(density), id="density_per_band"),
])
def test_device_bench_catches_wrong_amplitude(device_bench, header, tmp_path, monkeypatch, wrong):
    bench = device_bench("XLNP")
    monkeypatch.setattr(noise, "amplitude", lambda density, nt=noise.NT: wrong(density, nt))
    rms = noise.bundles([bench["source"]])[0].rms
    assert rms != pytest.approx(bench["rms"])

    transient = transient_variances(bench["circuit"], header, tmp_path, rms, stop=DEVICE_RUN / 2)
    assert not agrees(transient["d"], bench["analysis"]["d"])


# limits

def test_amplitude_bound():
    largest = noise.LARGEST_RMS ** 2 * 2 * noise.NT
    assert noise.amplitude(largest * 0.999) == pytest.approx(noise.LARGEST_RMS * math.sqrt(0.999))
    with pytest.raises(noise.NoiseError, match="over the 10 mV bound"):
        noise.amplitude(largest * 1.001)
    for density in (0.0, -1e-16, math.inf, math.nan):
        with pytest.raises(noise.NoiseError, match="no density"):
            noise.amplitude(density)


@pytest.mark.parametrize("step", [25e-12, 10e-12, 5e-12, 50e-12])
def test_noise_step_dividing_an_edge_is_refused(step):
    with pytest.raises(noise.NoiseError, match="divides the 50 ps clock edge"):
        noise.check_nt(step)


def test_noise_step_of_the_bench_passes():
    noise.check_nt()
    noise.check_nt(15e-12)
    with pytest.raises(noise.NoiseError, match="no time step"):
        noise.check_nt(0.0)


def test_cycles_for_error():
    assert noise.cycles_for(0.1) == 51
    assert noise.cycles_for() == 51
    assert noise.cycles_for(0.2) == noise.FEWEST_CYCLES


# read instant

def latch_runs(gains, start=0.4e-9, spacing=0.1e-9):
    """Plus and minus runs whose latch difference gives the listed gains from the start of evaluation."""
    time = [noise.edge(noise.SETTLE_CYCLES) + start + index * spacing for index in range(len(gains))]
    half = [gain * noise.SMALL_INPUT / 2 for gain in gains]
    plus = (time, {"latp": half, "latn": [-value for value in half]})
    minus = (time, {"latp": [-value for value in half], "latn": half})
    return plus, minus


@pytest.mark.parametrize("gains, index", [([10.0, 60.0, 80.0], 1), ([10.0, 80.0, 60.0], 1),
                                          ([10.0, 30.0, 55.0, 70.0], 2)])
def test_read_instant_is_the_first_over_read_gain(gains, index):
    plus, minus = latch_runs(gains)
    read_s, gain = noise.read_instant(plus, minus, 0.4e-9)
    assert read_s == pytest.approx(0.4e-9 + index * 0.1e-9)
    assert gain == pytest.approx(gains[index])


@pytest.mark.parametrize("gains", [[10.0, 20.0, 30.0], [30.0, 20.0, 10.0], [20.0, 30.0, 10.0]])
def test_read_instant_reports_the_greatest_gain(gains):
    plus, minus = latch_runs(gains)
    with pytest.raises(noise.NoiseError, match="reaches 30 at most"):
        noise.read_instant(plus, minus, 0.4e-9)


@pytest.mark.parametrize("gains", [[10.0, 60.0, 80.0], [10.0, 80.0, 60.0], [10.0, 20.0, 30.0]])
def test_read_instant_refuses_swapped_outputs(gains):
    plus, minus = latch_runs(gains)
    swapped = [(time, {"latp": values["latn"], "latn": values["latp"]}) for time, values in (plus, minus)]
    with pytest.raises(noise.NoiseError, match=f"wrong sign .*{-max(gains):g}"):
        noise.read_instant(*swapped, 0.4e-9)


def test_read_instant_refuses_zero_gain():
    plus, minus = latch_runs([0.0, 0.0, 0.0])
    with pytest.raises(noise.NoiseError, match="reaches 0 at most"):
        noise.read_instant(plus, minus, 0.4e-9)


def test_read_instant_needs_points_in_evaluation():
    plus, minus = latch_runs([60.0, 80.0])
    with pytest.raises(noise.NoiseError, match="no point"):
        noise.read_instant(plus, minus, 0.4e-9 + 1e-9)


# crossings

@pytest.mark.parametrize("values, first, second", [([0, 1, 0, 0, 4, 0], 0.5, 3.125),
                                                   ([0, 4, 0, 0, 1, 0], 0.125, 3.5)])
def test_crossing_is_the_first_after_start(values, first, second):
    time = [float(index) for index in range(len(values))]
    assert noise.crossing(time, values, 0.5, -1.0) == pytest.approx(first)
    assert noise.crossing(time, values, 0.5, 1.0) == pytest.approx(second)
    falling = [-value for value in values]
    assert noise.crossing(time, falling, -0.5, -1.0, rising=False) == pytest.approx(first)
    with pytest.raises(noise.NoiseError, match="no rising crossing"):
        noise.crossing(time, values, 0.5, 4.5)


# netlists

def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


def garbled(text):
    return edited(text, "XA1 dip inp tail vss sky130_fd_pr__nfet_01v8_lvt",
                  "XA1 dip inp tail sky130_fd_pr__nfet_01v8_lvt")


def renamed(text):
    return edited(text, ".subckt double_tail_comparator", ".subckt other_comparator")


def without_tails(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith(("XT1 ", "XT2 "))) + "\n"


def test_devices_and_groups_of_the_schematic(schematic):
    groups = noise.grouped(noise.devices(schematic))
    pair = [f"X{side}{index}" for side in "AB" for index in range(1, 5)]
    assert sorted(device.name for device in groups["pair"]) == pair
    assert sorted(device.name for device in groups["tail"]) == ["XT1", "XT2"]
    assert sorted(device.name for device in groups["latch"]) == ["XLNN", "XLNP", "XLPN", "XLPP"]
    assert sorted(device.name for device in groups["release"]) == ["XQN", "XQP"]
    assert sorted(device.name for device in groups["reset"]) == ["XRN", "XRP"]


@pytest.mark.parametrize("change, message", [(garbled, "cannot read the device line"),
                                             (renamed, "no subcircuit double_tail_comparator"),
                                             (without_tails, "no device of the group tail")])
def test_bad_netlists_fail(schematic, header, tmp_path, change, message):
    text = change(schematic)
    with pytest.raises(noise.NoiseError, match=message):
        noise.grouped(noise.devices(text))

    path = tmp_path / "comparator.spice"
    path.write_text(text)
    result = bench_command("--netlist", path, "--header", header, "--folder", tmp_path / "run",
                           "--vdd", VDD, "--temp", TEMP)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("noise: ") and message in result.stderr
    assert len(result.stderr.splitlines()) == 1


def test_missing_netlist_fails(header, tmp_path):
    result = bench_command("--netlist", tmp_path / "absent.spice", "--header", header, "--folder", tmp_path / "run",
                           "--vdd", VDD, "--temp", TEMP)
    assert result.returncode == 1
    assert result.stderr.startswith("noise: cannot read the netlist")
    assert len(result.stderr.splitlines()) == 1


ENVIRONMENT = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")


@pytest.mark.parametrize("missing", ENVIRONMENT)
def test_missing_environment_fails(header, tmp_path, monkeypatch, capsys, missing):
    values = {"SIGNOFF_NETLIST": str(tmp_path / "absent.spice"), "SIGNOFF_HEADER": header,
              "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    for name in ENVIRONMENT:
        monkeypatch.setenv(name, values[name])
    monkeypatch.delenv(missing)
    assert noise.main([]) == 1
    assert capsys.readouterr().err == f"noise: {missing} is not set\n"


def noisy_devices(netlist, sources, folder):
    """The transistors of a noisy netlist, and the lines of its noise table's source."""
    table = noise.white_table(folder / noise.TABLE, sources, 1e-9)
    text = noise.noisy_netlist(netlist, sources, table)
    added = [line for line in text.splitlines() if line.startswith(("anoise", ".model noise_model"))]
    kept = "\n".join(line for line in text.splitlines() if line not in added)
    return noise.devices(kept), added, table


def test_noisy_netlist_replaces_every_sized_gate(schematic, tmp_path):
    found = noise.grouped(noise.devices(schematic))
    sources = [noise.Source(device, name, 1e-4, 1.0, 1e-16) for name in ("pair", "tail") for device in found[name]]
    bundles = noise.bundles(sources)
    noisy, added, table = noisy_devices(schematic, bundles, tmp_path)
    gates = {device.name: device.gate for device in noisy}
    assert [gates[f"XA{index}"] for index in range(1, 5)] == ["noise_xa1"] * 4
    assert [gates[f"XB{index}"] for index in range(1, 5)] == ["noise_xb1"] * 4
    assert (gates["XT1"], gates["XT2"], gates["XLNP"]) == ("noise_xt1", "noise_xt2", "latn")
    assert len(noisy) == len(noise.devices(schematic))

    # four fingers in parallel carry one source of a quarter of one finger's density
    assert len(bundles) == 4
    assert added[0].startswith("anoise [%vd(noise_xa1 inp) %vd(noise_xb1 inn) ")
    assert f'file="{table}"' in added[1]
    rms = noise.amplitude(1e-16 / 4)
    columns = numpy.loadtxt(table)
    assert columns.shape[1] == 1 + len(bundles)
    assert columns[:, 1].std() == pytest.approx(rms, rel=0.2)


def test_noisy_netlist_with_continued_lines(schematic, tmp_path):
    continued = edited(schematic, "XT1 tail clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1",
                       "XT1 tail clk vss vss\n+ sky130_fd_pr__nfet_01v8_lvt\n+ L=0.35 W=2 nf=1")
    device = next(device for device in noise.devices(continued) if device.name == "XT1")
    noisy, _, _ = noisy_devices(continued, noise.bundles([noise.Source(device, "tail", 1e-4, 1.0, 1e-16)]), tmp_path)
    changed = next(device for device in noisy if device.name == "XT1")
    assert changed.gate == "noise_xt1"
    assert changed.model == device.model
    assert changed.parameters == device.parameters


def test_lines_go_inside_the_comparator(schematic):
    other = ".subckt spare a b\nrspare a b 1k\n.ends spare\n"
    text = noise.inside(other + schematic, ["binject_dip dip 0 i = 0"])
    lines = text.splitlines()
    added = lines.index("binject_dip dip 0 i = 0")
    assert lines.index(".ends spare") < added < lines.index(".ends double_tail_comparator")
    with pytest.raises(noise.NoiseError, match="no .ends"):
        noise.inside(other, ["binject_dip dip 0 i = 0"])


# simulation failures

def test_failed_sizing_run(header, tmp_path):
    device = noise.Device("XA1", "dip", "inp", "tail", "vss", "nokit_fd_pr__nfet_01v8", "L=0.35 W=4")
    terminals = {"drain": 1.0, "gate": 0.6, "source": 0.1, "body": 0.0}
    with pytest.raises(noise.NoiseError, match="sizing XA1"):
        noise.size_source(device, terminals, header, TEMP, tmp_path, "pair")


@pytest.mark.parametrize("text", ["1e-9 0.5 1e-9 0.6\n2e-9 0.5 2e-9 nan0.6\n",
                                  "1e-9 0.5 1e-9 0.6\n2e-9 0.5 2e-9\n",
                                  "1e-9 0.5 1e-9 0.6\nwrdata 2e-9 0.5 2e-9\n"])
def test_unread_wave_line_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError, match="cannot read the line"):
        noise.read_waves(path, ("latp", "latn"))


def test_wave_file_is_read(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 1e-9  0.5  1e-9  0.6\n\n 2e-9  0.4  2e-9  0.7\n")
    time, values = noise.read_waves(path, ("latp", "latn"))
    assert time == [1e-9, 2e-9]
    assert values == {"latp": [0.5, 0.4], "latn": [0.6, 0.7]}


@pytest.fixture(scope="module")
def kept_runs(tmp_path_factory):
    """noise.run_waves, each run made once and kept for the tests that only change the noise run."""
    real, kept, folder = noise.run_waves, {}, tmp_path_factory.mktemp("kept")

    def run_waves(name, header, netlist, input_v, count, nets, clock):
        key = (name, netlist, input_v, count, nets, clock)
        if key not in kept:
            kept[key] = real(name, header, netlist, folder, input_v, count, nets, clock)
        return kept[key]
    return run_waves


@pytest.mark.parametrize("scale, fails", [(1.02, True), (0.98, False)])
def test_spread_past_linear_range(schematic, header, tmp_path, monkeypatch, kept_runs, scale, fails):
    cycles = 4
    # alternating +-a over four cycles gives a standard deviation of a * sqrt(4 / 3)
    swing = scale * noise.LINEAR_SPREAD / math.sqrt(4 / 3)

    def run_waves(name, header, netlist, folder, input_v, count, nets=noise.NETS, clock=noise.LONG):
        if name != "noise":
            return kept_runs(name, header, netlist, input_v, count, tuple(nets), clock)
        time, latp, latn = [], [], []
        for cycle in range(count):
            side = swing / 2 if cycle % 2 else -swing / 2
            for instant in (clock.edge(cycle) - 20e-12, clock.edge(cycle) + clock.period - 30e-12):
                time.append(instant)
                latp.append(side)
                latn.append(-side)
        return time, {"latp": latp, "latn": latn}

    def size_source(device, terminals, header, temp_c, folder, group_name):
        return noise.Source(device, group_name, 1e-4, 1.0, 1e-16)

    monkeypatch.setattr(noise, "run_waves", run_waves)
    monkeypatch.setattr(noise, "size_source", size_source)
    if fails:
        with pytest.raises(noise.NoiseError, match="past the latch's linear range"):
            noise.measure(schematic, header, tmp_path, VDD, TEMP, cycles=cycles)
    else:
        result = noise.measure(schematic, header, tmp_path, VDD, TEMP, cycles=cycles)
        assert result.spread_v == pytest.approx(scale * noise.LINEAR_SPREAD)


# the bench on the schematic

@pytest.fixture(scope="module")
def measured(schematic, header, tmp_path_factory):
    return noise.measure(schematic, header, tmp_path_factory.mktemp("measure"), VDD, TEMP, cycles=10)


def test_measure_on_the_schematic(measured, schematic):
    assert math.isfinite(measured.input_v)
    assert 0.1e-3 < measured.input_v < 5e-3
    assert measured.cycles == 10
    assert measured.gain >= noise.READ_GAIN
    sized = sorted(device.name for bundle in measured.sources for device in bundle.devices)
    groups = noise.grouped(noise.devices(schematic))
    assert sized == sorted(device.name for name in noise.SIZED_AT for device in groups[name])
    assert all(0 < bundle.rms < noise.LARGEST_RMS for bundle in measured.sources)
    for net in noise.DRAINS:
        assert 3e-15 < measured.capacitances[net] < 50e-15


def test_dip_capacitance_against_ac(measured, schematic, header, zero_run, tmp_path):
    (time, values), points = zero_run
    instant = noise.edge(noise.SETTLE_CYCLES) + points["opening"] + noise.WINDOW / 2
    touching = [device for device in noise.devices(schematic)
                if "dip" in (device.drain, device.gate, device.source, device.body)]
    nets = sorted({getattr(device, terminal) for device in touching
                   for terminal in ("drain", "gate", "source", "body")} - {"dip", "vss"})
    held = [f"vheld_{net} {net} 0 dc {noise.at(time, values[net], instant):.6f}" for net in nets]
    deck = "\n".join([
        "* devices on dip, at the instant the probe charge is put on",
        f".include {header}",
        "vheld_vss vss 0 dc 0",
        *held,
        f"vprobe dip 0 dc {noise.at(time, values['dip'], instant):.6f} ac 1",
        *(device.line() for device in touching),
        ".control",
        "ac lin 1 1g 1g",
        "let dip_capacitance = -imag(i(vprobe)) / (2 * pi * 1e9)",
        "print dip_capacitance",
        ".endc",
        ".end",
        ""])
    small_signal = simulate(deck, tmp_path, ["dip_capacitance"])["dip_capacitance"][0]
    assert {device.name for device in touching} == {"XA1", "XA2", "XA3", "XA4", "XRP", "XQP"}
    assert measured.capacitances["dip"] == pytest.approx(small_signal, rel=0.3)


# fingers in parallel

def finger(name, gate="inp", drain="dip", source="tail"):
    return noise.Device(name, drain, gate, source, "vss", "sky130_fd_pr__nfet_01v8_lvt", "w=2 l=0.35")


@pytest.mark.parametrize("first, second", [((2e-5, 1e-15), (5e-5, 4e-16)), ((5e-5, 4e-16), (2e-5, 1e-15))])
def test_parallel_fingers_share_one_source(first, second):
    sources = [noise.Source(finger("X1"), "pair", first[0], 1.0, first[1]),
               noise.Source(finger("X2", drain="tail", source="dip"), "pair", second[0], 1.0, second[1])]
    found = noise.bundles(sources)
    assert len(found) == 1 and {device.name for device in found[0].devices} == {"X1", "X2"}
    gm = first[0] + second[0]
    assert found[0].gm == pytest.approx(gm)
    assert found[0].density == pytest.approx((first[1] * first[0] ** 2 + second[1] * second[0] ** 2) / gm ** 2)


def test_equal_fingers_halve_the_density():
    sources = [noise.Source(finger(f"X{index}"), "pair", 3e-5, 1.2, 8e-16) for index in range(2)]
    bundle = noise.bundles(sources)[0]
    assert bundle.density == pytest.approx(4e-16)
    assert bundle.rms == pytest.approx(noise.amplitude(4e-16))


def test_other_nets_or_groups_are_not_bundled():
    sources = [noise.Source(finger("X1"), "pair", 3e-5, 1.0, 8e-16),
               noise.Source(finger("X2", gate="inn", drain="din"), "pair", 3e-5, 1.0, 8e-16),
               noise.Source(finger("X3"), "tail", 3e-5, 1.0, 8e-16)]
    assert len(noise.bundles(sources)) == 3


def test_bundle_over_the_bound_names_its_devices():
    # two fingers of 20 mV each give 14 mV together, still over 10 mV
    density = (20e-3) ** 2 * 2 * noise.NT
    sources = [noise.Source(finger(f"X{index}"), "pair", 1e-6, 1.0, density) for index in range(2)]
    with pytest.raises(noise.NoiseError, match="X0, X1"):
        noise.bundles(sources)


# edges kept clear of the noise steps

def test_noise_step_off_its_grid_is_refused():
    with pytest.raises(noise.NoiseError, match="grid"):
        noise.check_nt(15.3e-12)


def clear_of_steps(instant):
    """Distance from the nearest trnoise step, which falls on a multiple of NT / 2."""
    half = noise.NT / 2
    return abs(instant - round(instant / half) * half)


@pytest.mark.parametrize("instant", [2.0e-9, 2.0049e-9, 4.5e-9, 6.15e-9, 2.0025e-9])
def test_edges_sit_off_the_steps_of_the_noise(instant):
    moved = noise.off_grid(instant)
    assert abs(moved - instant) <= noise.GRID
    assert clear_of_steps(moved) >= noise.OFFSET - 1e-18


def test_clock_edges_sit_off_the_steps_of_the_noise():
    for clock in (noise.LONG, noise.clock_for(2.45e-9)):
        for cycle in range(3):
            for instant in (clock.edge(cycle) - 25e-12, clock.edge(cycle) + 25e-12,
                            clock.edge(cycle) + 25e-12 + clock.high, clock.edge(cycle) + 75e-12 + clock.high):
                assert clear_of_steps(instant) >= noise.OFFSET - 1e-18


# the bench's own draws

def test_tables_repeat_for_a_seed(tmp_path):
    sources = [SimpleNamespace(name="XA1", rms=2e-3), SimpleNamespace(name="XT1", rms=5e-3)]
    first = noise.white_table(tmp_path / "first.txt", sources, 1e-9).read_text()
    again = noise.white_table(tmp_path / "again.txt", sources, 1e-9).read_text()
    other = noise.white_table(tmp_path / "other.txt", sources, 1e-9, seed=2).read_text()
    assert first == again
    assert first != other

    # a column follows its device, not its place
    swapped = noise.white_table(tmp_path / "swapped.txt", sources[::-1], 1e-9)
    assert numpy.array_equal(numpy.loadtxt(swapped)[:, 1], numpy.loadtxt(tmp_path / "first.txt")[:, 2])


def test_white_table_reaches_past_the_run(tmp_path):
    stop = 1e-9
    table = numpy.loadtxt(noise.white_table(tmp_path / "t.txt", [SimpleNamespace(name="X", rms=1e-3)], stop))
    assert table[-1, 0] >= stop + 2 * noise.NT
    assert numpy.allclose(numpy.diff(table[:, 0]), noise.NT)


def test_draw_table_changes_before_each_window(tmp_path):
    clock = noise.clock_for(2e-9)
    opening = 0.4e-9
    table = numpy.loadtxt(noise.draw_table(tmp_path / "d.txt", ("dip", "din"), 3, opening, clock))
    assert table.shape == (5, 3)
    for cycle in range(1, 5):
        window = noise.off_grid(noise.edge(cycle, clock) + opening)
        assert table[cycle, 0] == pytest.approx(window - 1e-9)
    # the draw in force during the last cycle's window is not the closing row's
    assert table[-1, 0] > noise.DELAY + 3 * clock.period


@pytest.mark.parametrize("times, columns", [
    ([0.0, 1e-9, 1e-9], [[0.0, 1.0, 2.0]]),
    ([0.0, 2e-9, 1e-9], [[0.0, 1.0, 2.0]]),
    ([0.0, 1e-9], [[0.0, 1.0, 2.0]]),
    ([0.0, 1e-9], []),
])
def test_garbled_tables_are_refused(tmp_path, times, columns):
    with pytest.raises(noise.NoiseError):
        noise.write_table(tmp_path / "t.txt", times, columns)


# a first stage on clk, side switches and crossed sense inverters

def part(name, drain, gate, source, polarity="n"):
    model = f"sky130_fd_pr__{polarity}fet_01v8_lvt"
    return noise.Device(name, drain, gate, source, "vss" if polarity == "n" else "vdd", model, "L=0.35 W=1")


def test_groups_of_a_clk_driven_first_stage():
    found = [part("XT1", "tail", "clk", "vss"), part("XRP", "dip", "clk", "vdd", "p"),
             part("XWP", "tailp", "senn", "tail"), part("XSPN", "senp", "latp", "latn"),
             part("XLNP", "latp", "latn", "vss"), part("XA1", "dip", "inp", "tailp")]
    assert [noise.group(device) for device in found] == ["tail", "reset", "tail", None, "latch", "pair"]
    assert noise.first_clock(found) == "clk"
    assert noise.first_clock([part("XT1", "tail", "clkd", "vss")] + found) == "clkd"
    with pytest.raises(noise.NoiseError, match="first-stage tail"):
        noise.first_clock(found[1:])

    nets = noise.nets_of(found)
    assert "clkd" not in nets and {"tailp", "senn", "clk", "inp"} <= set(nets)
    assert "vss" not in nets


def synthetic_cycle(vdd=1.2):
    """One cycle of a clk-driven comparator at balance, as straight lines: time and net values."""
    clock = noise.clock_for(4e-9)
    edge = noise.edge(noise.SETTLE_CYCLES, clock)
    time = [index * 5e-12 for index in range(int((edge + 4e-9) / 5e-12))]

    def line(points):
        values = []
        for instant in time:
            value = points[0][1]
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= instant - edge <= t1:
                    value = v0 + (v1 - v0) * (instant - edge - t0) / (t1 - t0)
                elif instant - edge > t1:
                    value = v1
            values.append(value)
        return values

    clk = line([(-25e-12, 0.0), (25e-12, vdd)])
    drains = line([(-25e-12, vdd), (100e-12, vdd + 0.1), (200e-12, vdd), (1.2e-9, 0.0)])
    latch = line([(0.4e-9, 0.0), (1.4e-9, 0.7 * vdd)])
    sense = line([(0.9e-9, vdd), (1.9e-9, 0.0)])
    values = {"clk": clk, "dip": drains, "din": drains, "latp": latch, "latn": latch, "senp": sense, "senn": sense}
    return time, values, clock, edge


def test_instants_of_a_clk_driven_first_stage():
    time, values, clock, edge = synthetic_cycle()
    points = noise.instants(time, values, 1.2, clock=clock, first="clk")
    assert points["opening"] == pytest.approx(0.0, abs=6e-12)
    # clk is at 0.9 VDD 20 ps after the edge, and the kicked drains fall back past VDD less 10 mV at
    # 200 ps + 10 mV / (1.2 V/ns)
    assert points["start"] == pytest.approx(208.3e-12, abs=6e-12)
    # the plain sense stage meets the rising latch where 1.2 - 1.2 (t - 0.9) = 0.84 (t - 0.4), t in ns
    assert points["regeneration"] == pytest.approx(2.616 / 2.04 * 1e-9, abs=6e-12)


def test_crossed_sense_regenerates_near_the_balance_level():
    time, values, clock, edge = synthetic_cycle()
    points = noise.instants(time, values, 1.2, clock=clock, first="clk", crossed=True)
    # the latch mean levels off at 0.84 V and reaches 0.95 of it at 0.4 + 0.95 ns
    assert points["regeneration"] == pytest.approx(0.4e-9 + 0.95e-9, abs=6e-12)

    # nodes that part at 1 ns leave the plateau at the level reached then, 0.84 V/ns times 0.6 ns
    parted = dict(values, latp=[value + (0.02 if instant > edge + 1e-9 else 0.0)
                                for instant, value in zip(time, values["latp"])])
    points = noise.instants(time, parted, 1.2, clock=clock, first="clk", crossed=True)
    assert points["regeneration"] == pytest.approx(0.4e-9 + 0.95 * 0.6e-9, abs=6e-12)

    flat = dict(values, latp=[0.0] * len(time), latn=[0.0] * len(time))
    with pytest.raises(noise.NoiseError, match="did not rise"):
        noise.instants(time, flat, 1.2, clock=clock, first="clk", crossed=True)


# a switch in deep triode

def triode_switch(header, folder):
    device = noise.Device("XT1", "tail", "clk", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt", "L=0.35 W=2 nf=1")
    terminals = {"drain": 0.05, "gate": 1.2, "source": 0.0, "body": 0.0}
    return device, noise.size_source(device, terminals, header, TEMP, folder, "tail")


def test_a_switch_in_triode_takes_a_channel_source(header, tmp_path):
    device, source = triode_switch(header, tmp_path)
    assert source.gds > source.gm and math.sqrt(source.density / (2 * noise.NT)) > noise.LARGEST_RMS
    assert source.channel
    bundle = noise.bundles([source])[0]
    assert bundle.channel and bundle.density == pytest.approx(source.drain_noise)
    assert bundle.rms == pytest.approx(math.sqrt(source.drain_noise / (2 * noise.NT)))

    # the gate keeps its net, and a current source from the table lies across drain and source
    netlist = f".subckt double_tail_comparator clk vss\n{device.line()}\n.ends double_tail_comparator\n"
    text = noise.noisy_netlist(netlist, [bundle], noise.white_table(tmp_path / "t.txt", [bundle], 1e-9))
    assert device.line() in text.splitlines()
    assert "gnoise_xt1 tail vss noise_xt1 0 1" in text.splitlines()
    assert "anoise [%v(noise_xt1)] noise_model" in text.splitlines()


@pytest.mark.parametrize("gds, rms, channel", [
    (2e-4, 11e-3, True),
    (0.5e-4, 11e-3, False),
    (2e-4, 9e-3, False),
])
def test_channel_needs_both_triode_and_an_oversized_gate_source(gds, rms, channel):
    gm = 1e-4
    density = rms ** 2 * 2 * noise.NT
    source = noise.Source(noise.Device("X1", "d", "g", "s", "vss", "sky130_fd_pr__nfet_01v8_lvt", ""), "tail", gm, 1.0,
                          density, gds)
    assert source.channel == channel


def test_channel_bundle_adds_the_fingers_currents():
    device = noise.Device("X1", "tail", "clk", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt", "")
    first = noise.Source(device, "tail", 1e-5, 1.0, 1e-12, 1e-3)
    second = noise.Source(noise.Device("X2", *list(vars(device).values())[1:]), "tail", 3e-5, 1.0, 4e-13, 3e-3)
    for order in ([first, second], [second, first]):
        (bundle,) = noise.bundles(order)
        assert bundle.channel
        assert bundle.density == pytest.approx(first.drain_noise + second.drain_noise)


def test_channel_source_against_noise_analysis(header, tmp_path):
    """The triode switch into 1 pF: .noise of the drain against a transient with the channel source."""
    device, source = triode_switch(header, tmp_path / "sizing")
    bundle = noise.bundles([source])[0]
    conductance, capacitance, stop = 10e-6, 1e-12, 2e-6
    circuit = f"""xm d g 0 0 {device.model} {device.parameters}
vg g 0 dc 1.2 ac 1
vx x 0 dc 0.05
gload d x d x {conductance:g}
cload d 0 {capacitance:g}
"""
    band = f"dec 40 {1 / stop:g} {1 / (2 * noise.NT):g}"
    analysis = simulate(f"""* triode switch, .noise
.include {header}
{circuit}.control
noise v(d) vg {band}
setplot noise2
let total_d = onoise_total
print total_d
.endc
.end
""", tmp_path / "noise", ["total_d"])["total_d"][0] ** 2

    (tmp_path / "tran").mkdir()
    table = noise.white_table(tmp_path / "tran" / noise.TABLE, [bundle], stop)
    lines = noise.table_model("noise", table, ["%v(channel)"])
    body = f".include {header}\n{lines[0]}\n{lines[1]}\ngnoise d 0 channel 0 1\n{circuit}"
    (drain,) = noise_run("triode switch, channel source", body, tmp_path / "tran", stop, ["v(d)"], after=50e-9)
    assert drain.var() == pytest.approx(analysis, rel=0.2)
    # a channel near gamma = 1 leaves about kT/C on the node
    assert 0.5 < analysis / (noise.kt(TEMP) / capacitance) < 2
