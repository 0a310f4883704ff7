from dataclasses import dataclass

from runtap import design
from runtap.cells import passives, planned, shared
from runtap.models import line_model
from runtap.cells.lines import LayoutError

PORTS = ("in", "out", "vcc", "bias1", "bias2", "gnd")

LEAST_MIM_UM = 1.14
LARGEST_MIM_UM = 75.0
LEAST_FEED_OHM = 2000.0
LEAST_STUB_WIDTH_UM = 2.0
# the kit's Rppd.e least body length
LEAST_RPPD_UM = 0.5


@dataclass(frozen=True)
class OutAmp:
    """two common-emitter stages, each matched by shunt stubs and series MIMs, with a PMOS
    turnaround and an npn13G2 reference per stage; lengths in um, impedances in ohm"""

    units: tuple = (2, 2)
    reference_units: int = 1
    input_mim_um: float = 5.2
    interstage_mim_um: float = 4.21
    output_mim_um: float = 2.89
    # a shunt at the output port, which the series MIM leaves lossless at low frequencies, where mu
    # would otherwise fall to 1
    output_shunt_ohm: float = 2000.0
    base_stub_ohm: tuple = (57.0, 80.8)
    base_stub_um: tuple = (89.2, 242.3)
    collector_stub_ohm: tuple = (58.3, 79.7)
    collector_stub_um: tuple = (125.7, 109.6)
    bypass_mim_um: float = 20.0
    vcc_mim_um: float = 30.0
    # rppd from the stub's junction to the units' bases, for the fast corner's stability; 0 leaves it out
    base_series_ohm: tuple = (5.7, 0.0)
    # rppd from a collector stub's end to vcc, which also damps the stub below the band; 0 joins the stub to vcc
    collector_feed_ohm: tuple = (20.1, 5.4)

    # base feed of one unit; a stage or a reference of n units gets 1/n of it
    unit_feed_ohm: float = 4000.0
    feed_width_um: float = 0.5

    # the reference takes mirror_fingers / diode_fingers of the current that tap_bias sinks from a bias pin
    diode_fingers: int = 2
    mirror_fingers: int = 57
    pmos_length_um: float = 0.3
    pmos_finger_um: float = 8.0

    @property
    def stages(self):
        return len(self.units)

    def stub_width_um(self, ohms):
        return line_model.width_for(ohms) * 1e6

    def feed_ohm(self, units):
        return self.unit_feed_ohm / units

    def validate(self):
        if self.stages != 2:
            raise ValueError(f"{self.stages} stages: out_amp has two, one per bias pin")
        for name in ("base_stub_ohm", "base_stub_um", "collector_stub_ohm", "collector_stub_um",
                     "base_series_ohm", "collector_feed_ohm"):
            if len(getattr(self, name)) != self.stages:
                raise ValueError(f"{name} = {getattr(self, name)}: one value per stage")
        for units in self.units + (self.reference_units,):
            if isinstance(units, bool) or not isinstance(units, int) or units < 1:
                raise ValueError(f"units = {units!r}: a whole number of at least one unit")
        for name in ("input_mim_um", "interstage_mim_um", "output_mim_um", "bypass_mim_um", "vcc_mim_um"):
            side = getattr(self, name)
            if not LEAST_MIM_UM <= side <= LARGEST_MIM_UM:
                raise ValueError(f"{name} = {side}: a MIM side is {LEAST_MIM_UM} to {LARGEST_MIM_UM:g} um")
        for ohms in self.base_stub_ohm + self.collector_stub_ohm:
            if not 20 <= ohms <= 125:
                raise ValueError(f"stub of {ohms} ohm is outside 20 to 125 ohm")
            if self.stub_width_um(ohms) < LEAST_STUB_WIDTH_UM:
                raise ValueError(f"stub of {ohms} ohm is {self.stub_width_um(ohms):.2f} um wide, under "
                                 f"TopMetal2's {LEAST_STUB_WIDTH_UM:g} um")
        for length in self.base_stub_um + self.collector_stub_um:
            if not length > 0:
                raise ValueError(f"stub length {length} um must be positive")
        for ohms in self.base_series_ohm + self.collector_feed_ohm:
            if ohms < 0:
                raise ValueError(f"resistance {ohms} ohm must not be negative")
            if ohms > 0:
                try:
                    passives.resistor_plan(ohms)
                except LayoutError as error:
                    raise ValueError(str(error)) from None
        if self.feed_ohm(max(self.units)) < LEAST_FEED_OHM:
            raise ValueError(f"unit_feed_ohm = {self.unit_feed_ohm}: the largest stage's base feed falls under "
                             f"{LEAST_FEED_OHM:g} ohm")
        for units in self.units + (self.reference_units,):
            if rppd_length_um(self.feed_ohm(units), self.feed_width_um) < LEAST_RPPD_UM:
                raise ValueError(f"base feed of {self.feed_ohm(units):g} ohm is shorter than {LEAST_RPPD_UM} um")
        for fingers in (self.diode_fingers, self.mirror_fingers):
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise ValueError(f"PMOS of {fingers!r} fingers: a whole number of at least 1")
        if self.pmos_length_um < 0.13 or self.pmos_finger_um < 0.15:
            raise ValueError("PMOS under the kit's least length 0.13 um or finger width 0.15 um")
        return self


DEFAULT = OutAmp()


def rppd_length_um(ohms, width_um):
    return passives.body_length_um(ohms, width_um)


def rppd(name, a, b, ohms, width_um):
    return passives.body(name, a, b, ohms, width_um)


def wide_rppd(name, a, b, ohms):
    """a low resistance as the fewest wide rppd bodies in parallel"""
    return passives.resistor_plan(ohms).spice(name, a, b, "gnd")


def mim(name, top, bottom, side):
    return f"x{name} {top} {bottom} cap_cmim w={side:g}u l={side:g}u"


def pmos(name, drain, gate, fingers, parameters):
    width = fingers * parameters.pmos_finger_um
    return f"x{name} {drain} {gate} vcc vcc sg13_lv_pmos w={width:g}u l={parameters.pmos_length_um:g}u ng={fingers}"


def unit(name, collector, base):
    return shared.npn_instance(name, collector, base, "gnd", "gnd", 1)


def line_name(kind, stage):
    return f"out_amp_{kind}{stage}"


def lines(parameters):
    """the stubs' ladders, one subcircuit each"""
    ladders = []
    for stage in range(1, parameters.stages + 1):
        for kind, ohms, length in (("base", parameters.base_stub_ohm, parameters.base_stub_um),
                                   ("collector", parameters.collector_stub_ohm, parameters.collector_stub_um)):
            width = line_model.width_for(ohms[stage - 1])
            ladders.append(line_model.subcircuit(line_name(kind, stage), width, length[stage - 1] * 1e-6).rstrip())
    return ladders


def bypass(name, node, side, plan):
    return planned.bypass(name, node, passives.mim_capacitance(side), plan)


def stage(parameters, index, source, plan):
    """stage index (0 first) from the node source: series MIM, base stub, units, collector stub"""
    p = parameters
    number = index + 1
    base, end, collector, supply = f"b{number}", f"f{number}", f"c{number}", f"s{number}"
    reference = f"r{number}"
    side = p.input_mim_um if index == 0 else p.interstage_mim_um
    rows = [f"* stage {number}", mim(f"cseries{number}", source, base, side)]

    # base stub to its bypass, fed at its cold end
    rows += [f"xlbase{number} {base} {end} gnd {line_name('base', number)}",
             *bypass(f"cbase{number}", end, p.bypass_mim_um, plan),
             rppd(f"rfeed{number}", reference, end, p.feed_ohm(p.units[index]), p.feed_width_um)]

    if p.base_series_ohm[index] > 0:
        rows += wide_rppd(f"rbase{number}_", base, f"u{number}", p.base_series_ohm[index])
        base = f"u{number}"
    rows += planned.units("out_amp", f"q{number}_", p.units[index], collector, base, plan)

    # collector stub to its bypass and vcc
    if p.collector_feed_ohm[index] > 0:
        rows.append(f"xlcollector{number} {collector} {supply} gnd {line_name('collector', number)}")
        rows += bypass(f"ccollector{number}", supply, p.bypass_mim_um, plan)
        rows += wide_rppd(f"rsupply{number}_", supply, "vcc", p.collector_feed_ohm[index])
    else:
        rows.append(f"xlcollector{number} {collector} vcc gnd {line_name('collector', number)}")
    return rows


def bias(parameters, index):
    """turnaround from the bias pin into an npn13G2 reference whose base is fed like the stage's"""
    p = parameters
    number = index + 1
    reference = f"r{number}"
    rows = [f"* bias {number}",
            pmos(f"mdiode{number}", f"bias{number}", f"bias{number}", p.diode_fingers, p),
            pmos(f"mmirror{number}", reference, f"bias{number}", p.mirror_fingers, p),
            rppd(f"rreference{number}", reference, f"g{number}", p.feed_ohm(p.reference_units), p.feed_width_um)]
    rows += [unit(f"qreference{number}_{count}", reference, f"g{number}")
             for count in range(1, p.reference_units + 1)]
    return rows


def schematic(parameters=DEFAULT, plan=design.PARASITICS):
    parameters.validate()
    plan.validate()
    rows = ["* out_amp", shared.NOTICE, *lines(parameters), *planned.bus_definitions("out_amp", plan),
            ".subckt out_amp " + " ".join(PORTS)]
    source = "in"
    for index in range(parameters.stages):
        rows += stage(parameters, index, source, plan)
        source = f"c{index + 1}"
    rows.append(mim("cout", source, "out", parameters.output_mim_um))
    rows.append(rppd("rshunt", "out", "gnd", parameters.output_shunt_ohm, parameters.feed_width_um))
    for index in range(parameters.stages):
        rows += bias(parameters, index)
    rows += ["* supply bypass", *bypass("cvcc", "vcc", parameters.vcc_mim_um, plan)]
    rows += [".ends", ""]
    return "\n".join(rows)
