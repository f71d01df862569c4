"""Input-referred noise of the comparator from transient noise, the bench command of the noise row."""

import argparse
import math
import os
import random
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .ngspice import SimulationError, simulate

BOLTZMANN = 1.380649e-23

# one draw every 15 ps gives a flat band to 33 GHz, past the 10 GHz to which .noise shows every
# device's drain noise flat; 15 ps does not divide the 50 ps edges, which would stop ngspice
NT = 15e-12
EDGES = (50e-12,)
LARGEST_RMS = 10e-3
SIZING_FREQUENCY = 1e9
# a device whose output conductance passes its gm is in deep triode, such as a tail switch driven by clk
# itself; where its gate source would be over the bound, its noise is put across its channel instead
TRIODE = 1.0

# ngspice's own trnoise draws from a pool that it seeds from its process id, which no seed option
# reaches, so a run cannot be repeated; the bench draws the same process itself, independent Gaussian
# samples every NT joined by straight lines, from generators of fixed seeds, and reads them into
# ngspice with the filesource code model
SEED = 1
TABLE = "noise_table.txt"
DRAWS = "draws_table.txt"

# trnoise steps fall on multiples of NT / 2, and an edge that meets one exactly stops ngspice with a time
# step too small; with NT on a 5 ps grid, every edge sits 1.25 ps off that grid, so at least 1.25 ps from a step
GRID = 5e-12
OFFSET = GRID / 4
DELAY = 2e-9 + OFFSET
LOW = 4.95e-9
# the sizing and gain runs evaluate for 20 ns, as the offset bench does, so a slow corner still regenerates;
# the noise cycles end 0.5 ns after the read instant
READ_MARGIN = 0.5e-9
STEP = 5e-12
SMALL_INPUT = 0.2e-3
BALANCE_STEPS = 24
BALANCED = 10e-3
# the bracket of the balancing input, the specification's bound on the systematic offset
BALANCE_BRACKET = 5e-3
READ_GAIN = 50.0
# the share of the latch's balance level at which a latch with crossed sense inverters is sized
PLATEAU_SHARE = 0.95
# a spread wider than this at the read instant leaves the latch's linear range, so it is no figure
LINEAR_SPREAD = 0.15
RELATIVE_ERROR = 0.1
FEWEST_CYCLES = 50
SETTLE_CYCLES = 1

# the charge that measures the capacitance of dip and din, and the window in which it is put on
PROBE_CHARGE = 1e-15
WINDOW = 20e-12
# edges of 1 ps stopped a noise run at tt, 1.2 V with "tran simulation(s) aborted"
WINDOW_EDGE = 5e-12
# the window's time integral, its flat top and half of each edge
WINDOW_AREA = WINDOW + WINDOW_EDGE

GROUPS = ("pair", "tail", "latch", "release", "reset")
FIRST_CLOCKS = ("clkd", "clk")
SIDES = ("tailp", "tailn")
SIZED_AT = {"pair": "start", "tail": "start", "latch": "regeneration", "release": "release"}
DRAINS = ("dip", "din")

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8\S*)\s*(.*)$", re.IGNORECASE)


class NoiseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Clock:
    high: float
    period: float

    def edge(self, cycle):
        """The rising edge's mid point of a cycle, counted from 0."""
        return DELAY + 25e-12 + cycle * self.period


def clock_for(high):
    """A clock with the bench's edges and reset time, high for the given time."""
    return Clock(high, high + 100e-12 + LOW)


LONG = clock_for(19.95e-9)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: str

    @property
    def polarity(self):
        return "p" if "pfet" in self.model.lower() else "n"

    def line(self, gate=None):
        return " ".join([self.name, self.drain, gate or self.gate, self.source, self.body, self.model, self.parameters])


@dataclass
class Source:
    """A device sized alone: gm, gamma and the white density of its gate source."""
    device: Device
    group: str
    gm: float
    gamma: float
    density: float
    gds: float = 0.0

    @property
    def drain_noise(self):
        return self.density * self.gm ** 2

    @property
    def channel(self):
        """A switch in deep triode whose gate source would be over the bound, so its noise goes across its channel.

        A device that is cut off has little gds as well, so it keeps its gate source and is still refused.
        """
        return self.gds > TRIODE * self.gm and math.sqrt(self.density / (2 * NT)) > LARGEST_RMS


@dataclass
class Bundle:
    """Devices in parallel (the fingers of one device in an extracted netlist) and their one source.

    A gate source's density is in V^2/Hz and its rms in V; a channel source's in A^2/Hz and A.
    """
    group: str
    devices: list
    gm: float
    density: float
    rms: float
    channel: bool = False

    @property
    def name(self):
        return self.devices[0].name


def bundles(sources):
    """One source for every set of devices in parallel, each of density sum(S_id) / sum(gm)^2.

    Fingers in parallel share a gate, so one source of that density gives their summed drain noise.
    A set of switches in deep triode takes one current source of density sum(S_id) across it instead.
    """
    sets = {}
    for source in sources:
        device = source.device
        key = (source.group, device.gate, frozenset((device.drain, device.source)), device.body, device.model.lower(),
               source.channel)
        sets.setdefault(key, []).append(source)
    found = []
    for (*_, channel), members in sets.items():
        gm = sum(source.gm for source in members)
        names = ", ".join(source.device.name for source in members)
        if channel:
            density = sum(source.drain_noise for source in members)
            rms = math.sqrt(density / (2 * NT))
        else:
            density = sum(source.drain_noise for source in members) / gm ** 2
            try:
                rms = amplitude(density)
            except NoiseError as error:
                raise NoiseError(f"{names} ({members[0].group}, gm {gm:.3g} S): {error}") from None
        found.append(Bundle(members[0].group, [source.device for source in members], gm, density, rms, channel))
    return found


def kt(temp_c):
    return BOLTZMANN * (temp_c + 273.15)


def off_grid(instant):
    """A time at most one grid step later that sits OFFSET off the grid of NT."""
    return math.floor(instant / GRID) * GRID + OFFSET


def check_nt(nt=NT, edges=EDGES):
    """Refuse a noise step that divides an edge time, where ngspice stops with a time step too small."""
    if not nt > 0:
        raise NoiseError(f"NT = {nt} s is no time step")
    steps = nt / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise NoiseError(f"NT = {nt * 1e12:g} ps is off the {GRID * 1e12:g} ps grid that keeps it clear of the edges")
    for edge in edges:
        ratio = edge / nt
        if abs(ratio - round(ratio)) < 1e-6:
            raise NoiseError(f"NT = {nt * 1e12:g} ps divides the {edge * 1e12:g} ps clock edge")


def amplitude(density, nt=NT):
    """The rms of a trnoise source of white one-sided density (V^2/Hz) over its band, 1 / (2 NT)."""
    if not density > 0 or math.isinf(density):
        raise NoiseError(f"a noise density of {density} V^2/Hz is no density")
    rms = math.sqrt(density / (2 * nt))
    if rms > LARGEST_RMS:
        raise NoiseError(f"a source of {rms * 1e3:.2f} mV rms is over the {LARGEST_RMS * 1e3:g} mV bound")
    return rms


def cycles_for(relative_error=RELATIVE_ERROR, fewest=FEWEST_CYCLES):
    """Cycles for which the standard deviation of a normal sample has the given relative error."""
    needed = math.ceil(1 + 1 / (2 * relative_error ** 2))
    return max(needed, fewest)


# the comparator's netlist

def devices(text):
    """The transistors of the comparator's subcircuit, from a schematic or an extracted netlist."""
    lines, inside, found = text.splitlines(), False, []
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    for line in joined:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "double_tail_comparator"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0][0] in "Xx":
            match = DEVICE.match(line)
            if not match:
                raise NoiseError(f"cannot read the device line '{line.strip()}'")
            found.append(Device(*match.groups()))
        elif words[0][0] not in "CcRr":
            raise NoiseError(f"cannot read the line '{line.strip()}' of the comparator")
    if not found:
        raise NoiseError("the netlist holds no subcircuit double_tail_comparator with transistors")
    return found


def group(device):
    """The group whose noise a device carries, by its terminal nets, or None."""
    ends = {device.drain, device.source}
    if device.gate in ("inp", "inn"):
        return "pair"
    if device.gate in FIRST_CLOCKS and device.polarity == "n" and "tail" in ends:
        return "tail"
    # switches between a side of the pair and the tail carry the tail current too
    if device.polarity == "n" and ends & set(SIDES) and "tail" in ends:
        return "tail"
    if device.gate in FIRST_CLOCKS and device.polarity == "p" and ends & set(DRAINS):
        return "reset"
    if device.gate in DRAINS and ends & {"latp", "latn"}:
        return "release"
    if device.gate in ("latp", "latn") and ends & {"latp", "latn"} and not ends & {"senp", "senn"}:
        return "latch"
    if device.gate == "clkb" and device.polarity == "p" and "tail2" in ends:
        return "tail"
    return None


def grouped(found):
    groups = {name: [] for name in GROUPS}
    for device in found:
        name = group(device)
        if name:
            groups[name].append(device)
    empty = [name for name in GROUPS if not groups[name]]
    if empty:
        raise NoiseError(f"the netlist has no device of the group {', '.join(empty)}")
    return groups


# decks

def stimulus(input_v=0.0, cycles=2, clock=LONG):
    """The bench around the comparator; the settling cycle is at 0 V and the input steps in the next reset."""
    stop = DELAY + cycles * clock.period
    step = edge(SETTLE_CYCLES, clock) - LOW / 2
    half = input_v / 2

    def source(sign):
        level = f"{{vdd / 2 + ({sign * half:.9g})}}"
        return f"pwl(0 {{vdd / 2}} {step:g} {{vdd / 2}} {step + 100e-12:g} {level})"

    return f"""xdut clk inp inn outp outn vdd 0 double_tail_comparator
vdd vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} {DELAY:g} 50p 50p {clock.high:g} {clock.period:g})
vinp inp 0 {source(1)}
vinn inn 0 {source(-1)}
cloadp outp 0 5f
cloadn outn 0 5f
""", stop


NETS = ("clk", "clkb", "clkd", "dip", "din", "tail", "tail2", "latp", "latn", "senp", "senn", "inp", "inn", "vdd")
TOP = ("clk", "inp", "inn", "outp", "outn", "vdd")


def first_clock(found):
    """The clock on the first stage's tail: clkd behind the clock buffer, or clk itself."""
    for device in found:
        if group(device) == "tail" and device.gate in FIRST_CLOCKS:
            return device.gate
    raise NoiseError("the netlist has no first-stage tail on clkd or clk")


def nets_of(found):
    """The nets that the bench records: those of NETS that the comparator holds, and every device terminal."""
    inside = {getattr(device, role) for device in found for role in ("drain", "gate", "source", "body")}
    inside -= {"vss", "0"}
    return tuple(net for net in dict.fromkeys(NETS + tuple(sorted(inside))) if net in TOP or net in inside)


def probes(nets):
    return " ".join(f"v({net})" if net in TOP else f"v(xdut.{net})" for net in nets)


def read_waves(path, nets=NETS):
    """Columns of an ngspice wrdata file: time and one value a net."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror or error}") from None
    time, values = [], {net: [] for net in nets}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(nets):
            raise NoiseError(f"{path}: cannot read the line '{line.strip()}'")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise NoiseError(f"{path}: cannot read the line '{line.strip()}'") from None
        time.append(numbers[0])
        for index, net in enumerate(nets):
            values[net].append(numbers[2 * index + 1])
    if len(time) < 2:
        raise NoiseError(f"{path} holds no waveform")
    return time, values


def at(time, values, instant):
    """Linear interpolation of a sampled waveform."""
    if not time[0] <= instant <= time[-1]:
        raise NoiseError(f"{instant * 1e9:.3f} ns lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing(time, values, level, start, rising=True):
    """The first instant after start at which a waveform crosses a level in the given sense."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise NoiseError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} after {start * 1e9:.3f} ns")


def edge(cycle, clock=LONG):
    return clock.edge(cycle)


def instants(time, values, vdd, cycle=SETTLE_CYCLES, clock=LONG, first="clkd", crossed=False):
    """The instants of one cycle of a 0 V run at which the sources are sized, in s from the clock edge.

    The reset switches open as the first stage's clock (first, clkd or clk) rises through VDD/2, and
    evaluation starts once it has reached 0.9 VDD and turned the first-stage tail fully on, and with
    clk on the tail once the drains have started to fall. The latch
    is at its regeneration point when the mean of the latch nodes meets the mean of the sense outputs,
    the sense inverters' trip point. Crossed sense inverters stay high while the latch is balanced, so
    with them the point is where the mean of the latch nodes reaches PLATEAU_SHARE of its highest level
    before the nodes part by BALANCED, the latch's balance point. The release devices are cut
    off there, since dip and din have fallen, so they are sized where they let the latch go: when the
    latch nodes have risen to half their level at the regeneration point.
    """
    start_edge = edge(cycle, clock)
    opening = crossing(time, values[first], vdd / 2, start_edge)
    start = crossing(time, values[first], 0.9 * vdd, opening)
    if first == "clk":
        # clk itself has risen before the tail node has discharged, so the pair is still off; its drains
        # are kicked above VDD, and evaluation starts as they fall back past VDD less 10 mV
        drains = [(p + n) / 2 for p, n in zip(values["dip"], values["din"])]
        start = max(start, crossing(time, drains, vdd - 0.01, opening, rising=False))
    latch = [(p + n) / 2 for p, n in zip(values["latp"], values["latn"])]
    if crossed:
        # the plateau of the latch nodes' mean before they part, which the sense stage does not mark
        end = start_edge + clock.high
        for index, instant in enumerate(time):
            if instant > start and abs(values["latp"][index] - values["latn"][index]) > BALANCED:
                end = min(end, instant)
                break
        plateau = max([value for instant, value in zip(time, latch) if start <= instant < end], default=0.0)
        if not plateau > 0:
            raise NoiseError("the latch nodes did not rise while the clock was high")
        regeneration = crossing(time, latch, PLATEAU_SHARE * plateau, start)
    else:
        sense = [(p + n) / 2 for p, n in zip(values["senp"], values["senn"])]
        difference = [s - l for s, l in zip(sense, latch)]
        regeneration = crossing(time, difference, 0.0, start, rising=False)
    if regeneration > start_edge + clock.high:
        raise NoiseError("the latch did not reach its regeneration point while the clock was high")
    release = crossing(time, latch, at(time, latch, regeneration) / 2, start)
    return {"opening": opening - start_edge, "start": start - start_edge, "release": release - start_edge,
            "regeneration": regeneration - start_edge}


def bias(time, values, instant, device):
    """Terminal voltages of a device at an instant, from the nets it touches."""
    def voltage(net):
        if net in ("vss", "0"):
            return 0.0
        if net not in values:
            raise NoiseError(f"{device.name} touches {net}, which the waveforms do not hold")
        return at(time, values[net], instant)
    return {terminal: voltage(getattr(device, terminal)) for terminal in ("drain", "gate", "source", "body")}


SIZING = """* {name} at its sizing point
.include {header}
xm d g s b {model} {parameters}
vg g 0 dc {gate:.6f} ac 1
vd dd 0 dc {drain:.6f}
vsense dd d 0
vs s 0 dc {source:.6f}
vb b 0 dc {body:.6f}
hout out 0 vsense 1
.control
op
let gm = abs(@m.xm.m{model}[gm])
print gm
let gds = abs(@m.xm.m{model}[gds])
print gds
noise v(out) vg lin 1 {frequency:g} {frequency:g}
setplot noise1
let drain_noise = onoise_spectrum
print drain_noise
.endc
.end
"""


def size_source(device, terminals, header, temp_c, folder, group_name):
    """gm from the operating point and gamma from .noise, of the device alone at the given bias."""
    # Magic may name either end the drain, so the deck puts the drain where the channel current leaves
    terminals = dict(terminals)
    if (terminals["source"] > terminals["drain"]) == (device.polarity == "n"):
        terminals["source"], terminals["drain"] = terminals["drain"], terminals["source"]
    deck = SIZING.format(name=device.name, header=header, model=device.model.lower(),
                         parameters=device.parameters, frequency=SIZING_FREQUENCY, **terminals)
    try:
        found = simulate(deck, folder, ["gm", "gds", "drain_noise"])
    except SimulationError as error:
        raise NoiseError(f"sizing {device.name}: {error}") from None
    gm, gds, drain_noise = found["gm"][0], found["gds"][0], found["drain_noise"][0]
    if not gm > 0 or not drain_noise > 0 or not gds >= 0:
        raise NoiseError(f"sizing {device.name}: gm = {gm} S, gds = {gds} S and drain noise = {drain_noise} A/rtHz")
    gamma = drain_noise ** 2 / (4 * kt(temp_c) * gm)
    density = 4 * kt(temp_c) * gamma / gm
    return Source(device, group_name, gm, gamma, density, gds)


def inside(netlist, lines):
    """The netlist with lines added at the end of the comparator's subcircuit."""
    if not lines:
        return netlist
    out, added, current = [], False, None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1] if len(words) > 1 else None
        if words and words[0].lower() == ".ends":
            if current == "double_tail_comparator" and not added:
                out += lines
                added = True
            current = None
        out.append(line)
    if not added:
        raise NoiseError("the netlist has no .ends for the comparator")
    return "\n".join(out) + "\n"


def write_table(path, times, columns, step=False):
    """A table that ngspice's filesource reads: one row a time, one column a source."""
    if not columns or any(len(column) != len(times) for column in columns):
        raise NoiseError(f"{path}: every column needs one value a time")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise NoiseError(f"{path}: the times do not rise")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        for index, time in enumerate(times):
            out.write(f"{time:.12g} " + " ".join(f"{column[index]:.6g}" for column in columns) + "\n")
    return path.resolve()


def table_model(name, path, ports, step=False):
    """An XSPICE filesource that drives each port from one column of a table."""
    count = len(ports)
    return [f"a{name} [{' '.join(ports)}] {name}_model",
            f".model {name}_model filesource (file=\"{path}\" amploffset=[{' '.join(['0'] * count)}] "
            f"amplscale=[{' '.join(['1'] * count)}] timeoffset=0 timescale=1 timerelative=false "
            f"amplstep={'true' if step else 'false'})"]


def samples(key, rms, count, seed=SEED):
    """Independent Gaussian samples of the given rms from a generator seeded by the seed and the key."""
    generator = random.Random(f"{seed}:{key}")
    return [generator.gauss(0.0, rms) for _ in range(count)]


def white_table(path, sources, stop, seed=SEED, nt=NT):
    """The samples of every bundle's gate source, one every NT, past the end of a run that stops at stop.

    A filesource joins the rows by straight lines, which is how trnoise joins its draws, so the density of
    amplitude() holds. Each bundle has its own generator, keyed by its first device's name.
    """
    count = math.ceil(stop / nt) + 3
    times = [index * nt for index in range(count)]
    return write_table(path, times, [samples(bundle.name, bundle.rms, count, seed) for bundle in sources])


def noisy_netlist(netlist, sources, table):
    """The netlist with a noise source in series with the gate of each bundle of devices.

    A channel bundle keeps its gate and takes a current source across its drain and source instead.
    The sources are the columns of the table that white_table wrote for the same bundles in the same order.
    """
    gated = [bundle for bundle in sources if not bundle.channel]
    by_name = {device.name: bundle for bundle in gated for device in bundle.devices}
    devices_by_name = {device.name: device for bundle in gated for device in bundle.devices}
    lines, replaced = [], False
    for line in netlist.splitlines():
        words = line.split()
        # the device's own line already holds its continuation lines
        if replaced and line.startswith("+"):
            continue
        replaced = False
        if words and words[0] in by_name:
            bundle = by_name.pop(words[0])
            device = devices_by_name[words[0]]
            lines.append(device.line(gate=node_of(bundle)))
            replaced = True
        else:
            lines.append(line)
    if by_name:
        raise NoiseError(f"the netlist lost {', '.join(sorted(by_name))}")
    ports, currents = [], []
    for bundle in sources:
        first = bundle.devices[0]
        if bundle.channel:
            ports.append(f"%v({node_of(bundle)})")
            currents.append(f"gnoise_{bundle.name.lower()} {first.drain} {first.source} {node_of(bundle)} 0 1")
        else:
            ports.append(f"%vd({node_of(bundle)} {first.gate})")
    return inside("\n".join(lines), table_model("noise", table, ports) + currents)


def node_of(bundle):
    return f"noise_{bundle.name.lower()}"


def draw_table(path, nets, cycles, opening, clock=LONG, seed=SEED):
    """One standard Gaussian draw a cycle for each net, changed 1 ns before each cycle's injection window.

    A filesource gives 0 V past its last row, so the table ends with a row after the last cycle, whose draw is never used.
    """
    times = [0.0]
    for cycle in range(1, cycles + 2):
        times.append(off_grid(edge(cycle, clock) + opening) - 1e-9)
    return write_table(path, times, [samples(f"draw_{net}", 1.0, len(times), seed) for net in nets], step=True)


def injection(charges, opening, draws=None, clock=LONG):
    """Current sources inside the comparator that put a charge on dip and din once a cycle.

    The window opens as the reset switches open. With a draw table, each cycle's charge is the table's
    draw for that cycle times the given standard deviation, which leaves the reset switches' kT/C on the nodes.
    """
    start = off_grid(edge(0, clock) + opening)
    lines = [f"vwindow window 0 pulse(0 1 {start:g} {WINDOW_EDGE:g} {WINDOW_EDGE:g} {WINDOW:g} {clock.period:g})"]
    if draws is not None:
        lines += table_model("draw", draws, [f"%v(draw_{net})" for net in charges], step=True)
    for net, charge in charges.items():
        if draws is not None:
            value = f"{charge / WINDOW_AREA:.6g} * v(draw_{net}) * v(window)"
        else:
            value = f"{charge / WINDOW_AREA:.6g} * v(window)"
        # the current leaves the node, so a positive charge lowers it
        lines.append(f"binject_{net} {net} 0 i = {value}")
    return lines


def run_waves(name, header, netlist, folder, input_v, cycles, nets=NETS, clock=LONG):
    folder = Path(folder) / name
    body, stop = stimulus(input_v=input_v, cycles=cycles, clock=clock)
    deck = (f"* comparator, {name}\n.include {header}\n{netlist}\n{body}"
            f".control\ntran {STEP:g} {stop:g}\nwrdata waves.txt {probes(nets)}\nlet done = 1\nprint done\n.endc\n.end\n")
    try:
        simulate(deck, folder, ["done"])
    except SimulationError as error:
        raise NoiseError(f"{name}: {error}") from None
    return read_waves(folder / "waves.txt", nets)


def capacitance(base, probed, net, opening, cycle=SETTLE_CYCLES, clock=LONG):
    """A node's capacitance from the step that a known charge leaves on it."""
    instant = edge(cycle, clock) + opening + WINDOW + 2 * WINDOW_EDGE + GRID + 2e-12
    step = at(base[0], base[1][net], instant) - at(probed[0], probed[1][net], instant)
    if not step > 0:
        raise NoiseError(f"{PROBE_CHARGE * 1e15:g} fC on {net} moved it by {step * 1e3:.3f} mV")
    value = PROBE_CHARGE / step
    if not 1e-15 <= value <= 1e-12:
        raise NoiseError(f"{net} reads {value * 1e15:.3g} fF, outside 1 fF to 1 pF")
    return value


def read_instant(plus, minus, start, cycle=SETTLE_CYCLES, clock=LONG):
    """The first instant after the start of evaluation at which the latch's gain reaches READ_GAIN."""
    time = plus[0]
    gains = []
    for index, instant in enumerate(time):
        if instant < edge(cycle, clock) + start or instant > edge(cycle, clock) + clock.high:
            continue
        up = plus[1]["latp"][index] - plus[1]["latn"][index]
        down = at(minus[0], minus[1]["latp"], instant) - at(minus[0], minus[1]["latn"], instant)
        gain = (up - down) / (2 * SMALL_INPUT)
        gains.append(gain)
        if gain >= READ_GAIN:
            return instant - edge(cycle, clock), gain
    if not gains:
        raise NoiseError("no point of the evaluation lies in the runs")
    low, high = min(gains), max(gains)
    if low <= -READ_GAIN or (high <= 0 and low < 0):
        raise NoiseError(f"the latch's gain has the wrong sign (down to {low:.3g}), so the outputs are swapped")
    raise NoiseError(f"the latch's gain reaches {high:.3g} at most, under {READ_GAIN:g}")


def balancing_input(plus, minus, read_s, cycle=SETTLE_CYCLES, clock=LONG):
    """The input at which the latch nodes are equal at the read instant, from the runs at plus and minus."""
    instant = edge(cycle, clock) + read_s
    up = at(plus[0], plus[1]["latp"], instant) - at(plus[0], plus[1]["latn"], instant)
    down = at(minus[0], minus[1]["latp"], instant) - at(minus[0], minus[1]["latn"], instant)
    if not up > down:
        raise NoiseError(f"the latch reads {up * 1e3:.3f} mV at plus and {down * 1e3:.3f} mV at minus")
    return -SMALL_INPUT * (up + down) / (up - down)


def balanced_run(header, netlist, folder, vdd, guess, cycle=SETTLE_CYCLES, clock=LONG, nets=NETS, first="clkd",
                 crossed=False):
    """The input, waveforms and sizing instants of a run whose latch is still balanced at its regeneration point.

    The input is bisected within plus and minus BALANCE_BRACKET, starting from the guess, on the sign
    of the latch at the end of evaluation.
    """
    low, high = -BALANCE_BRACKET, BALANCE_BRACKET
    value = min(max(guess, low), high)
    late = 0
    for step in range(BALANCE_STEPS):
        waves = run_waves(f"balance_{step}", header, netlist, folder, value, cycle + 1, nets, clock)
        time, values = waves
        try:
            points = instants(time, values, vdd, cycle, clock, first, crossed)
            instant = edge(cycle, clock) + points["regeneration"]
            if abs(at(time, values["latp"], instant) - at(time, values["latn"], instant)) < BALANCED:
                return value, waves, points
        except NoiseError:
            late += 1
        end = edge(cycle, clock) + clock.high
        if at(time, values["latp"], end) > at(time, values["latn"], end):
            high = value
        else:
            low = value
        value = (low + high) / 2
    raise NoiseError(f"the latch was not balanced at its regeneration point within {BALANCE_STEPS} runs; in {late} "
                     f"of them it did not reach that point within the {clock.high * 1e9:.2f} ns evaluation")


def stdev(values):
    if len(values) < 2:
        raise NoiseError("fewer than two cycles")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


@dataclass
class Result:
    input_v: float
    gain: float
    read_s: float
    points: dict
    cycles: int
    capacitances: dict
    sources: list
    spread_v: float
    balance_v: float = 0.0
    period_s: float = 0.0


def measure(netlist, header, folder, vdd, temp_c, groups=GROUPS, cycles=None, seed=SEED):
    """The input-referred noise of one comparator netlist at one corner and supply."""
    folder = Path(folder)
    check_nt()
    cycles = cycles or cycles_for()
    every = devices(netlist)
    found = grouped(every)
    first = first_clock(every)
    nets = nets_of(every)
    crossed = any(device.drain in ("senp", "senn") and device.source in ("latp", "latn") for device in every)

    # gain and read instant from two deterministic runs
    plus = run_waves("plus", header, netlist, folder, SMALL_INPUT, SETTLE_CYCLES + 1, ("latp", "latn", first))
    minus = run_waves("minus", header, netlist, folder, -SMALL_INPUT, SETTLE_CYCLES + 1, ("latp", "latn", first))
    start = crossing(plus[0], plus[1][first], 0.9 * vdd, edge(SETTLE_CYCLES)) - edge(SETTLE_CYCLES)
    read_s, gain = read_instant(plus, minus, start)

    # an extracted latch is not balanced at 0 V, so the sizing run takes the input that balances it
    balance, base, points = balanced_run(header, netlist, folder, vdd, balancing_input(plus, minus, read_s),
                                         nets=nets, first=first, crossed=crossed)
    opening = points["opening"]

    capacitances = {}
    for net in DRAINS:
        probed = run_waves(f"probe_{net}", header, inside(netlist, injection({net: PROBE_CHARGE}, opening)),
                           folder, balance, SETTLE_CYCLES + 1, nets)
        capacitances[net] = capacitance(base, probed, net, opening)

    sources = []
    for name in groups:
        if name == "reset":
            continue
        instant = edge(SETTLE_CYCLES) + points[SIZED_AT[name]]
        for device in found[name]:
            terminals = bias(*base, instant, device)
            sources.append(size_source(device, terminals, header, temp_c, folder / "sizing" / device.name, name))

    # evaluation-only cycles, each ended soon after the read instant
    short = clock_for(math.ceil((read_s + READ_MARGIN) / 0.5e-9) * 0.5e-9 - 50e-12)
    sources = bundles(sources)
    _, stop = stimulus(cycles=SETTLE_CYCLES + cycles, clock=short)
    noisy = netlist
    if sources:
        noisy = noisy_netlist(netlist, sources, white_table(folder / "noise" / TABLE, sources, stop, seed))
    if "reset" in groups:
        charges = {net: math.sqrt(kt(temp_c) * capacitances[net]) for net in DRAINS}
        draws = draw_table(folder / "noise" / DRAWS, DRAINS, SETTLE_CYCLES + cycles, opening, short, seed)
        noisy = inside(noisy, injection(charges, opening, draws, clock=short))
    time, values = run_waves("noise", header, noisy, folder, 0.0, SETTLE_CYCLES + cycles, ("latp", "latn"), short)
    spreads = [at(time, values["latp"], edge(cycle, short) + read_s) - at(time, values["latn"], edge(cycle, short) + read_s)
               for cycle in range(SETTLE_CYCLES, SETTLE_CYCLES + cycles)]
    spread = stdev(spreads)
    if spread > LINEAR_SPREAD:
        raise NoiseError(f"the spread at the read instant is {spread * 1e3:.1f} mV, past the latch's linear range "
                         f"of {LINEAR_SPREAD * 1e3:g} mV")
    return Result(spread / gain, gain, read_s, points, cycles, capacitances, sources, spread, balance, short.period)


def describe(result, temp_c):
    lines = [f"read {result.read_s * 1e9:.3f} ns after the clock edge, gain {result.gain:.3g}, "
             f"{result.cycles} cycles of {result.period_s * 1e9:.2f} ns, spread {result.spread_v * 1e3:.4g} mV",
             f"balanced by {result.balance_v * 1e6:.2f} uV at the input, sized at " + ", ".join(f"{name} {value * 1e9:.3f} ns" for name, value in result.points.items())]
    for net, value in result.capacitances.items():
        lines.append(f"{net}: {value * 1e15:.3g} fF, kT/C {math.sqrt(kt(temp_c) / value) * 1e3:.3g} mV rms")
    lines.append("devices | group | gm (S) | density (V^2/Hz) | rms (mV)")
    for bundle in result.sources:
        names = " ".join(device.name for device in bundle.devices)
        if bundle.channel:
            lines.append(f"{names} | {bundle.group}, channel | {bundle.gm:.4g} | {bundle.density:.4g} A^2/Hz | "
                         f"{bundle.rms * 1e9:.4g} nA")
        else:
            lines.append(f"{names} | {bundle.group} | {bundle.gm:.4g} | {bundle.density:.4g} | {bundle.rms * 1e3:.4g}")
    return "\n".join(lines) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phetile.noise",
                                     description="Input-referred noise of the comparator, as signoff's noise bench.")
    parser.add_argument("--netlist", help="comparator netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--temp", type=float, help="temperature in C (default $SIGNOFF_TEMP)")
    parser.add_argument("--groups", default=",".join(GROUPS), help="device groups whose noise is on")
    parser.add_argument("--cycles", type=int, help="noise cycles (default: for a 10 %% error)")
    args = parser.parse_args(argv)
    try:
        netlist_path = Path(args.netlist or environment("SIGNOFF_NETLIST"))
        header = str(Path(args.header or environment("SIGNOFF_HEADER")).resolve())
        folder = Path(args.folder or environment("SIGNOFF_DIR"))
        vdd = args.vdd if args.vdd is not None else float(environment("SIGNOFF_VDD"))
        temp_c = args.temp if args.temp is not None else float(environment("SIGNOFF_TEMP"))
        groups = [name for name in args.groups.split(",") if name]
        unknown = [name for name in groups if name not in GROUPS]
        if unknown or not groups:
            raise NoiseError(f"unknown device groups {', '.join(unknown) or '(none)'}; known: {', '.join(GROUPS)}")
        if not Path(header).is_file():
            raise NoiseError(f"the header {header} is missing")
        try:
            netlist = netlist_path.read_text()
        except OSError as error:
            raise NoiseError(f"cannot read the netlist {netlist_path}: {error.strerror or error}") from None
        result = measure(netlist, header, folder, vdd, temp_c, groups, args.cycles)
    except (NoiseError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    (folder / "noise_sources.txt").write_text(describe(result, temp_c))
    print(describe(result, temp_c), end="")
    print(f"input_mv = {result.input_v * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
