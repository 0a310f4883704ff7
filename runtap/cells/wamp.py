import math


from runtap import design
from runtap.cells import passives, planned, shared
from runtap.models import line_model

FREQUENCY_HZ = 140e9
# 67 um and 4 um of TopMetal2
STUB_LOWEST_OHM = 20.0
STUB_HIGHEST_OHM = 80.0
FEED_OHM = 2000.0
WIDEST_UM = 10.0
FEED_WIDTH_UM = 0.5
PORTS = ("tap", "out", "vcc", "sense", "gnd")


mim = planned.mim


def stub(ohms, degrees):
    """width and length in m of a shorted TopMetal2 stub with the reactance at 140 GHz of one of that
    impedance and electrical length; outside the drawable widths the impedance is held at the
    nearest bound and the length gives the reactance"""
    impedance = min(max(ohms, STUB_LOWEST_OHM), STUB_HIGHEST_OHM)
    reactance = ohms * math.tan(math.radians(degrees))
    electrical = math.degrees(math.atan(reactance / impedance))
    width = line_model.width_for(impedance, FREQUENCY_HZ)
    length = electrical / 360 * line_model.guided_wavelength(width, FREQUENCY_HZ)
    return width, length


def rppd(name, a, b, ohms):
    """low values as parallel bodies, high values (base feeds) as one narrow body"""
    if ohms <= FEED_OHM:
        try:
            return passives.resistor_plan(ohms).spice(name, a, b, "gnd")
        except passives.LayoutError:
            bodies = math.ceil(passives.rppd_ohms(WIDEST_UM, 1.0) / ohms)
            length = passives.body_length_um(ohms * bodies, WIDEST_UM)
            return passives.Resistor(ohms, bodies, WIDEST_UM, length).spice(name, a, b, "gnd")
    return [passives.body(name, a, b, ohms, FEED_WIDTH_UM)]


def sense_ohm(parameters, tap):
    unit = parameters.amplifier_unit_sense_ohm if parameters.feedback == "amplifier" else parameters.unit_sense_ohm
    return unit / (parameters.units[tap] * parameters.fractions[tap])


def feed_ohm(parameters, tap):
    return parameters.unit_feed_ohm / parameters.units[tap]


def lines(parameters, tap):
    """the two stubs of a tap as ladder subcircuits"""
    scale = parameters.scale(tap)
    blocks = []
    for side, ohms, degrees in (("input", parameters.input_stub_ohm, parameters.input_stub_degrees),
                                ("output", parameters.output_stub_ohm, parameters.output_stub_degrees)):
        width, length = stub(ohms * scale, degrees)
        blocks.append(line_model.subcircuit(f"wamp{tap + 1}_{side}_stub", width, length))
    return blocks


def subcircuit(parameters, tap, plan=design.PARASITICS):
    """one weighting amplifier: the tap's shunt stub and series MIM, the stage, the collector stub to
    the bypassed sense node, the series output MIM, the sense and base-feed resistors and the bypass
    of its vcc pin"""
    scale = parameters.scale(tap)
    name = f"wamp{tap + 1}"
    body = [f".subckt {name} " + " ".join(PORTS)]

    # input network
    body.append(f"xinput_stub tap input_end gnd {name}_input_stub")
    body += bypass("input", "input_end", parameters.input_damping_ohm, parameters, scale, plan)
    body.append(mim("input_mim", "tap", "base", parameters.input_mim_ff * 1e-15 / scale))

    # stage of separately drawn units on their buses
    body += planned.units("wamp", "q", parameters.units[tap], "collector", "base", plan)

    # output network
    body.append(f"xoutput_stub collector sense gnd {name}_output_stub")
    body += bypass("output", "sense", parameters.output_damping_ohm, parameters, scale, plan)
    body.append(mim("output_mim", "collector", "out", parameters.output_mim_ff * 1e-15 / scale))
    body += rppd("output_shunt", "out", "gnd", parameters.output_shunt_ohm)

    # held current: sense resistor in the feed
    body += rppd("sense", "vcc", "sense", sense_ohm(parameters, tap))
    if parameters.feedback == "amplifier":
        body += error_amplifier(parameters, tap)
    else:
        body += rppd("feed", "sense", "base", feed_ohm(parameters, tap))

    # local bypass of the vcc pin, so that the rail carries no RF current
    body += planned.bypass("vcc_bypass", "vcc", parameters.vcc_bypass_pf * 1e-12 / scale, plan)
    body += [".ends", ""]
    return "\n".join(lines(parameters, tap) + body)


def error_amplifier(parameters, tap):
    """a common-gate sg13_lv_pmos pair that holds the sense drop to the drop of the master current on
    a reference rppd, and pulls the base feed down through an sg13_lv_nmos"""
    units = parameters.units[tap]
    return [
        "* reference drop and master current",
        "xreference vcc reference gnd rppd w=2u l=43.8u b=0",
        "xmaster_resistor reference master gnd rppd w=1u l=112u b=0",
        "xmaster master master gnd gnd sg13_lv_nmos w=8u l=16u ng=1",
        "* common-gate comparator",
        "xsense_side gate gate sense vcc sg13_lv_pmos w=80u l=2u ng=8",
        "xreference_side error gate reference vcc sg13_lv_pmos w=80u l=2u ng=8",
        "xsense_sink gate master gnd gnd sg13_lv_nmos w=4u l=16u ng=1",
        "xreference_sink error master gnd gnd sg13_lv_nmos w=4u l=16u ng=1",
        "* base feed",
        *rppd("feed", "sense", "feed", parameters.amplifier_unit_feed_ohm / units),
        *rppd("base_feed", "feed", "base", parameters.amplifier_unit_base_ohm / units),
        f"xfeed_pull feed error gnd gnd sg13_lv_nmos w={max(0.25 * units, 0.15):g}u l=2u ng=1",
        "* the compensation returns to vcc, so that a supply ramp lifts the error node and the tap starts off",
        "xcompensation error zero cap_cmim w=60u l=60u",
        *rppd("zero", "zero", "vcc", 2100.0),
    ]


def bypass(side, node, damping, parameters, scale, plan):
    farads = parameters.bypass_pf * 1e-12 / scale
    if damping > 0:
        return [*rppd(f"{side}_damping", node, f"{side}_bypass", damping * scale),
                *planned.bypass(f"{side}_bypass", f"{side}_bypass", farads, plan)]
    return planned.bypass(f"{side}_bypass", node, farads, plan)


def schematic(parameters=design.WEIGHTING, plan=design.PARASITICS):
    parameters.validate()
    plan.validate()
    taps = range(parameters.taps)
    ports = [f"{port}{tap + 1}" for port in ("tap", "out", "vcc", "sense") for tap in taps] + ["gnd"]
    body = ["* wamp", shared.NOTICE, *planned.bus_definitions("wamp", plan)]
    body += [subcircuit(parameters, tap, plan) for tap in taps]
    body.append(".subckt wamp " + " ".join(ports))
    for tap in taps:
        body.append(f"xwamp{tap + 1} tap{tap + 1} out{tap + 1} vcc{tap + 1} sense{tap + 1} gnd wamp{tap + 1}")
    body += [".ends", ""]
    return "\n".join(body)
