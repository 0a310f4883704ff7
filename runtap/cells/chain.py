import math
from functools import lru_cache

from runtap import design
from runtap.cells import shared, wilkinson
from runtap.kit import devices
from runtap.models import line_model, spice

FREQUENCY_HZ = 140e9
Z0_OHM = 50.0

# estimated vcc routing: a TopMetal1 rail over the Metal1 ground along the row, until the floor plan
# gives the drawn one
RAIL_WIDTH_UM = 20.0
RAIL_PITCH_UM = 300.0
RAIL_FEED_UM = 500.0


def transformer_ohm(parameters):
    """the quarter-wave transformer from the 50 ohm port to the loaded line's input at 140 GHz"""
    line_input = Z0_OHM / (1 + sum(1 / (parameters.loading * parameters.scale(tap))
                                   for tap in range(parameters.taps)))
    return math.sqrt(Z0_OHM * line_input)


def line(name, ohms, degrees, section=None):
    width = line_model.width_for(ohms, FREQUENCY_HZ, section)
    length = degrees / 360 * line_model.guided_wavelength(width, FREQUENCY_HZ, section)
    return line_model.subcircuit(name, width, length, section)


def rail(name, length_um):
    section = line_model.cross_section(strip="TopMetal1")
    return line_model.subcircuit(name, RAIL_WIDTH_UM * 1e-6, length_um * 1e-6, section)


@lru_cache(maxsize=None)
def combiner():
    return wilkinson.wilkinson(devices.new_layout()).spice


def lines(parameters):
    return [line("chain_transformer", transformer_ohm(parameters), 90.0),
            line("chain_delay", Z0_OHM, parameters.delay_degrees),
            rail("chain_rail_feed", RAIL_FEED_UM),
            rail("chain_rail", RAIL_PITCH_UM)]


LINE_PORTS = ("rf_in", "tap1", "tap2", "tap3", "tap4", "out1", "out2", "out3", "out4", "combined",
              "vcc", "rail1", "rail2", "rail3", "rail4", "gnd")


def line_network(parameters):
    """every line of the filter from the design parameters: the transformer, the delay sections, the
    vcc rail and the Wilkinson tree; the benches join the active cells to its ports"""
    taps = parameters.taps
    body = [".subckt chain_lines " + " ".join(LINE_PORTS),
            "xtransformer rf_in tap1 gnd chain_transformer"]
    for tap in range(1, taps):
        body.append(f"xdelay{tap} tap{tap} tap{tap + 1} gnd chain_delay")

    # vcc rail from the pin to the row, then between amplifiers
    body.append("xrail_feed vcc rail1 gnd chain_rail_feed")
    for tap in range(1, taps):
        body.append(f"xrail{tap} rail{tap} rail{tap + 1} gnd chain_rail")

    # combiner tree, equal paths from every amplifier
    combiner_name = spice.subcircuit_name(combiner())
    body.append(f"xcombine12 pair12 out1 out2 gnd {combiner_name}")
    body.append(f"xcombine34 pair34 out3 out4 gnd {combiner_name}")
    body.append(f"xcombine combined pair12 pair34 gnd {combiner_name}")
    return body + [".ends", ""]


def schematic(parameters=design.WEIGHTING):
    parameters.validate()
    return "\n".join(["* chain_lines", shared.NOTICE, *lines(parameters), combiner(), *line_network(parameters)])


def composition(ground="0"):
    """the filter in a bench: the line network, the termination and the active cells, trims at the
    pins trim1 to trim4"""
    return [f"xlines rf_in tap1 tap2 tap3 tap4 out1 out2 out3 out4 combined vcc rail1 rail2 rail3 rail4 {ground} chain_lines",
            f"xtermination tap4 {ground} rterm",
            f"xwamp tap1 tap2 tap3 tap4 out1 out2 out3 out4 rail1 rail2 rail3 rail4 sense1 sense2 sense3 sense4 {ground} wamp",
            f"xbias vcc bias1 bias2 sense1 sense2 sense3 sense4 trim1 trim2 trim3 trim4 {ground} tap_bias",
            f"xoutput combined rf_out vcc bias1 bias2 {ground} out_amp"]
