import math
from functools import lru_cache

from runtap import design
from runtap.cells import planned, shared, wilkinson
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


def floor_lines(plan):
    return planned.floor_lines(plan, wilkinson.wilkinson_plan(Z0_OHM, FREQUENCY_HZ).end)


def lines(parameters, plan):
    rows = [line("chain_transformer", transformer_ohm(parameters), 90.0),
            line("chain_delay", Z0_OHM, parameters.delay_degrees)]
    width = line_model.width_for(Z0_OHM, FREQUENCY_HZ)
    for name, length in zip(("chain_wamp_line", "chain_tree_line"), floor_lines(plan)):
        if length > 0:
            rows.append(line_model.subcircuit(name, width, length * 1e-6))
    return rows


LINE_PORTS = ("rf_in", "tap1", "tap2", "tap3", "tap4", "out1", "out2", "out3", "out4", "combined", "gnd")


def line_network(parameters, plan):
    """every line of the filter from the design parameters: the transformer, the delay sections, the
    lines of the first floor plan and the Wilkinson tree; the benches join the active cells to its
    ports"""
    taps = parameters.taps
    body = [".subckt chain_lines " + " ".join(LINE_PORTS),
            "xtransformer rf_in tap1 gnd chain_transformer"]
    for tap in range(1, taps):
        body.append(f"xdelay{tap} tap{tap} tap{tap + 1} gnd chain_delay")

    # lines to the combiners, of equal length from every amplifier
    wamp_line, tree_line = floor_lines(plan)
    inputs = {}
    for tap in range(1, taps + 1):
        inputs[f"out{tap}"] = f"out{tap}"
        if wamp_line > 0:
            body.append(f"xwamp_line{tap} out{tap} combine{tap} gnd chain_wamp_line")
            inputs[f"out{tap}"] = f"combine{tap}"
    pairs = {"pair12": "pair12", "pair34": "pair34"}
    if tree_line > 0:
        for pair in pairs:
            body.append(f"x{pair}_line {pair} {pair}_end gnd chain_tree_line")
            pairs[pair] = f"{pair}_end"

    # combiner tree
    combiner_name = spice.subcircuit_name(combiner())
    body.append(f"xcombine12 pair12 {inputs['out1']} {inputs['out2']} gnd {combiner_name}")
    body.append(f"xcombine34 pair34 {inputs['out3']} {inputs['out4']} gnd {combiner_name}")
    body.append(f"xcombine combined {pairs['pair12']} {pairs['pair34']} gnd {combiner_name}")
    return body + [".ends", ""]


def schematic(parameters=design.WEIGHTING, plan=design.PARASITICS):
    parameters.validate()
    plan.validate()
    return "\n".join(["* chain_lines", shared.NOTICE, *lines(parameters, plan), combiner(),
                      *line_network(parameters, plan)])


def rail_lines(parameters, scale=1.0, ground="0"):
    """the estimated vcc rail at scale times its length, from the pin to the row, then between the
    amplifiers; a bench deck carries it, so that its variants need no cell of their own"""
    rows = [rail("chain_rail_feed", RAIL_FEED_UM * scale), rail("chain_rail", RAIL_PITCH_UM * scale),
            f"xrail_feed vcc rail1 {ground} chain_rail_feed"]
    rows += [f"xrail{tap} rail{tap} rail{tap + 1} {ground} chain_rail" for tap in range(1, parameters.taps)]
    return rows


def composition(ground="0"):
    """the filter in a bench: the line network, the termination and the active cells, trims at the
    pins trim1 to trim4; the deck adds the rail"""
    return [f"xlines rf_in tap1 tap2 tap3 tap4 out1 out2 out3 out4 combined {ground} chain_lines",
            f"xtermination tap4 {ground} rterm",
            f"xwamp tap1 tap2 tap3 tap4 out1 out2 out3 out4 rail1 rail2 rail3 rail4 sense1 sense2 sense3 sense4 {ground} wamp",
            f"xbias vcc bias1 bias2 sense1 sense2 sense3 sense4 trim1 trim2 trim3 trim4 {ground} tap_bias",
            f"xoutput combined rf_out vcc bias1 bias2 {ground} out_amp"]
