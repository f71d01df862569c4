"""The double-tail latch comparator's schematic at its default sizes, and its device roles."""

from dataclasses import dataclass, field, fields, replace

from .. import tech
from ..cell import Cell, Device
from ..primitives.mos import junctions
from . import input_pair

NAME = "double_tail_comparator"
PORTS = ["clk", "inp", "inn", "outp", "outn", "vdd", "vss"]
NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"


@dataclass(frozen=True)
class Unit:
    w: int
    l: int = 350
    nf: int = 1

    def __post_init__(self):
        if self.nf < 1 or self.w % self.nf or (self.w // self.nf) % tech.GRID:
            raise tech.TechError(f"W = {self.w} nm does not split into {self.nf} fingers on the {tech.GRID} nm grid")
        tech.check_size(self.w // self.nf, self.l)

    def text(self):
        fingers = f" x{self.nf}" if self.nf > 1 else ""
        return f"{self.w / 1000:g}/{self.l / 1000:g}{fingers}"


def unit(text):
    """Parse W/L in um with an optional finger count, as '2/0.35' or '3/0.6x2'."""
    size, mark, fingers = text.partition("x")
    try:
        if mark and not fingers:
            raise ValueError(text)
        w, l = size.split("/")
        return Unit(tech.um(float(w)), tech.um(float(l)), int(fingers or 1))
    except ValueError as error:
        if isinstance(error, tech.TechError):
            raise
        raise tech.TechError(f"'{text}' is not a size (give W/L in um, as 2/0.35 or 3/0.6x2)") from None


@dataclass(frozen=True)
class Sizes:
    """One unit a device role; a mirrored pair takes the same unit on each side.

    The defaults are third_direct_reset of the sizing study, the third attempt's point with reset
    switches that recover from a full-scale input, which the layout draws.
    """

    pair: Unit = field(default_factory=lambda: Unit(4000, 350, 2))
    tail: Unit = field(default_factory=lambda: Unit(2000))
    reset: Unit = field(default_factory=lambda: Unit(600))
    latch_tail: Unit = field(default_factory=lambda: Unit(2000))
    trigger: Unit = field(default_factory=lambda: Unit(840))
    latch_p: Unit = field(default_factory=lambda: Unit(1500))
    latch_n: Unit = field(default_factory=lambda: Unit(550))
    release: Unit = field(default_factory=lambda: Unit(840))
    clock_n: Unit = field(default_factory=lambda: Unit(420))
    clock_p: Unit = field(default_factory=lambda: Unit(420, 500))
    driver_n: Unit = field(default_factory=lambda: Unit(840))
    driver_p: Unit = field(default_factory=lambda: Unit(1500))
    sense_n: Unit = field(default_factory=lambda: Unit(840))
    sense_p: Unit = field(default_factory=lambda: Unit(420))
    output_n: Unit = field(default_factory=lambda: Unit(420))
    output_p: Unit = field(default_factory=lambda: Unit(840, 500))
    bias_stack: Unit = field(default_factory=lambda: Unit(420, 8000))
    bias_p: Unit = field(default_factory=lambda: Unit(420, 2000))
    bias_n: Unit = field(default_factory=lambda: Unit(420, 1000))
    bias_cap: Unit = field(default_factory=lambda: Unit(2000, 2000))
    limit_n: Unit = field(default_factory=lambda: Unit(8000, 350, 4))
    limit_p: Unit = field(default_factory=lambda: Unit(8000, 350, 4))
    precharge: Unit = field(default_factory=lambda: Unit(420))
    keeper: Unit = field(default_factory=lambda: Unit(420, 500))
    side_switch: Unit = field(default_factory=lambda: Unit(2000))
    control: Unit = field(default_factory=lambda: Unit(840))

    def changed(self, **texts):
        return replace(self, **{name: unit(text) if isinstance(text, str) else text for name, text in texts.items()})

    def table(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}


# the point that the first layout drew: the second attempt's choice, second_reset_min in runs/sizing.md,
# with reset switches and the clkd pull-down (driver_n) of 0.84/0.35
DRAWN = Sizes().changed(reset="0.84/0.35", latch_tail="1.5/0.35", latch_n="0.42/0.35", release="0.6/0.35",
                        clock_p="0.84/0.5", sense_n="0.42/0.35", sense_p="0.42/0.5")


def device(name, kind, size, drain, gate, source):
    body = "vss" if tech.device(kind)["polarity"] == "n" else "vdd"
    area, perimeter = junctions(size.w, size.nf)
    return Device(name=name, kind=kind, w=size.w, l=size.l, nf=size.nf,
                  drain=drain, gate=gate, source=source, body=body, x=0, y=0,
                  ad=area["drain"], as_=area["source"], pd=perimeter["drain"], ps=perimeter["source"])


def inverter(name, n_size, p_size, output, input_):
    return [device(name + "N", NMOS, n_size, output, input_, "vss"),
            device(name + "P", PMOS, p_size, output, input_, "vdd")]


def pair_devices(size, kind):
    """The input pair's units with the junctions that the compiler draws.

    A pMOS pair takes the nMOS array's geometry, because the pMOS unit is the same
    diffusion drawn in an n-well, with its dummies on vdd.
    """
    # the facing rows that the layout draws share their boundaries as these rows do, so the junctions agree
    units = input_pair.array(w=size.w, l=size.l, nf=size.nf, facing=False).build().devices
    if kind == NMOS:
        return [replace(unit, x=0, y=0) for unit in units]
    nets = {"vss": "vdd"}
    return [replace(unit, x=0, y=0, kind=PMOS, **{role: nets.get(getattr(unit, role), getattr(unit, role))
                                                    for role in ("drain", "gate", "source", "body")})
            for unit in units]


def nmos_first_stage(sizes, tail_source="vss"):
    devices = [device("T1", NMOS, sizes.tail, "tail", "clkd", tail_source)]
    devices += pair_devices(sizes.pair, NMOS)
    devices.append(device("RP", PMOS, sizes.reset, "dip", "clkd", "vdd"))
    devices.append(device("RN", PMOS, sizes.reset, "din", "clkd", "vdd"))
    return devices


def two_inverter_outputs(sizes):
    # the sense inverter trips below the latch's balance point (runs/trip_point.md)
    devices = []
    devices += inverter("SP", sizes.sense_n, sizes.sense_p, "senp", "latp")
    devices += inverter("SN", sizes.sense_n, sizes.sense_p, "senn", "latn")
    devices += inverter("OP", sizes.output_n, sizes.output_p, "outp", "senp")
    devices += inverter("ON", sizes.output_n, sizes.output_p, "outn", "senn")
    return devices


def clock_buffer(sizes):
    return inverter("CK1", sizes.clock_n, sizes.clock_p, "clkb", "clk") + \
        inverter("CK2", sizes.driver_n, sizes.driver_p, "clkd", "clkb")


def latch(sizes, gate, supply="vdd"):
    # pMOS tail on while evaluating; dip and din hold the latch low until they fall
    devices = [device("T2", PMOS, sizes.latch_tail, "tail2", gate, supply)]
    devices.append(device("LPP", PMOS, sizes.latch_p, "latp", "latn", "tail2"))
    devices.append(device("LPN", PMOS, sizes.latch_p, "latn", "latp", "tail2"))
    devices.append(device("LNP", NMOS, sizes.latch_n, "latp", "latn", "vss"))
    devices.append(device("LNN", NMOS, sizes.latch_n, "latn", "latp", "vss"))
    devices.append(device("QP", NMOS, sizes.release, "latp", "dip", "vss"))
    devices.append(device("QN", NMOS, sizes.release, "latn", "din", "vss"))
    return devices


def release(sizes):
    """The second attempt's design: the nMOS first stage, whose falling dip and din release the latch."""
    return clock_buffer(sizes) + nmos_first_stage(sizes) + latch(sizes, "clkb") + two_inverter_outputs(sizes)


def crossed_outputs(sizes):
    """Sense inverters whose nMOS sources sit on the opposite latch node, so equal latch nodes leave both outputs low."""
    devices = []
    for side, node, other, sense, output in (("P", "latp", "latn", "senp", "outp"), ("N", "latn", "latp", "senn", "outn")):
        devices.append(device(f"S{side}N", NMOS, sizes.sense_n, sense, node, other))
        devices.append(device(f"S{side}P", PMOS, sizes.sense_p, sense, node, "vdd"))
        devices += inverter(f"O{side}", sizes.output_n, sizes.output_p, output, sense)
    return devices


def clk_first_stage(sizes):
    """The nMOS first stage with its tail and reset switches on clk itself."""
    return [replace(unit, gate="clk") if unit.gate == "clkd" else unit for unit in nmos_first_stage(sizes)]


def direct(sizes):
    """The third attempt's design: the first stage on clk, and one clock inverter for the latch's tail."""
    devices = inverter("CK1", sizes.clock_n, sizes.clock_p, "clkb", "clk")
    return devices + clk_first_stage(sizes) + latch(sizes, "clkb") + crossed_outputs(sizes)


def schematic(sizes=None):
    """The comparator's schematic at the default sizes; phetile.studies.topologies builds the study's variants."""
    cell = Cell(NAME, ports=list(PORTS))
    cell.devices = direct(sizes or Sizes())
    cell.notes.append("topology direct, schematic only")
    return cell
