import sys
from pathlib import Path

from runtap import design
from runtap.cells import chain, gallery as gallery_cell, out_amp, passives, shared, tap_bias, wamp, wilkinson
from runtap.kit import devices, files, inputs
from runtap.models import spice
from runtap.cells.gallery import LINES, PARTS

def npn13g2_ring(nx=1):
    return "\n".join([
        "* npn13g2_ring",
        shared.NOTICE,
        ".subckt npn13g2_ring c b e gnd",
        shared.npn_instance("q1", "c", "b", "e", "gnd", nx),
        ".ends",
        "",
    ])


def tap_row_ports(parameters=design.DEFAULT):
    taps = range(1, parameters.taps + 1)
    ports = [f"in{tap}" for tap in taps]
    for stage in range(1, parameters.stages + 1):
        ports += [f"c{stage}_{tap}" for tap in taps]
    ports += [f"out{tap}" for tap in taps]
    ports += [f"vb{stage}" for stage in range(1, parameters.stages)]
    ports += [f"vb{parameters.stages}_{tap}" for tap in taps]
    return ports + ["gnd"]


def feed(name, base, ground, parameters, stage, tap):
    """the rppd base feed of a stage (1 first) in a tap (1 first), from its bias pin"""
    bias = f"vb{stage}_{tap}" if stage == parameters.stages else f"vb{stage}"
    length = parameters.feed_length_um(stage - 1, tap - 1)
    return f"{name} {base} {bias} {ground} rppd w={parameters.feed_width_um:g}u l={length:g}u b=0"


def tap_row(parameters=design.DEFAULT):
    parameters.validate()
    nx = parameters.unit_nx
    lines = ["* tap_row", shared.NOTICE, ".subckt tap_row " + " ".join(tap_row_ports(parameters))]
    last = parameters.stages

    # dummies at both ends of every stage row
    for stage in range(1, last + 1):
        for end in ("left", "right"):
            lines.append(shared.npn_instance(f"dummy_{end}{stage}", "gnd", "gnd", "gnd", "gnd", nx))

    for tap in range(1, parameters.taps + 1):
        lines.append(f"* tap {tap}")
        for stage in range(1, last + 1):
            base = f"b{stage}_{tap}"
            source = f"in{tap}" if stage == 1 else f"c{stage - 1}_{tap}"
            side = parameters.mim_um(stage - 1)
            lines.append(f"xmim{stage - 1}_{tap} {source} {base} cap_cmim w={side:g}u l={side:g}u")
            lines.append(feed(f"xfeed{stage}_{tap}", base, "gnd", parameters, stage, tap))
            for unit in range(1, parameters.units(stage - 1, tap - 1) + 1):
                lines.append(shared.npn_instance(f"q{stage}_{tap}_{unit}", f"c{stage}_{tap}", base, "gnd", "gnd", nx))
        side = parameters.mim_um(last)
        lines.append(f"xmim{last}_{tap} c{last}_{tap} out{tap} cap_cmim w={side:g}u l={side:g}u")
    lines += [".ends", ""]
    return "\n".join(lines)


def gallery_ports():
    nets = [net for part in PARTS for net in part.nets() if net != "gnd"]
    return [line.name for line in LINES] + list(dict.fromkeys(nets)) + ["c", "b", "e", "gnd"]


def gallery():
    """the lines are wires, each a net with its one pin"""
    schematics = gallery_cell.schematics()
    parts = [f"x{part.name} {' '.join(part.nets())} {spice.subcircuit_name(schematic)}"
             for part, schematic in zip(PARTS, schematics)]
    return "\n".join([
        "* gallery",
        "* written by runtap.cells.netlist from runtap.cells.gallery; edit that, not this file",
        *[schematic.rstrip() for schematic in schematics],
        ".subckt gallery " + " ".join(gallery_ports()),
        shared.npn_instance("q1", "c", "b", "e", "gnd", 1),
        *parts,
        ".ends",
        "",
    ])


LUMPED = {
    "rterm": lambda layout: passives.rppd_termination(layout, 50.0, name="rterm"),
    "riso": lambda layout: passives.rppd_termination(layout, 100.0, grounded=False, span=wilkinson.SPAN_UM,
                                                     name="riso"),
    "cmim_array": lambda layout: passives.cmim_array(layout, 2, 2, 5.0, name="cmim_array"),
}


def lumped_schematic(name):
    layout = devices.new_layout()
    return f"* {name}\n* written by runtap.cells.netlist from runtap.cells.passives; edit that, not this file\n" \
           + LUMPED[name](layout).schematic


def write(folder, parameters=design.DEFAULT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files.write_text(folder / "npn13g2_ring.spice", npn13g2_ring())
    files.write_text(folder / "tap_row.spice", tap_row(parameters))
    files.write_text(folder / "gallery.spice", gallery())
    for name in LUMPED:
        files.write_text(folder / f"{name}.spice", lumped_schematic(name))
    files.write_text(folder / "wamp.spice", wamp.schematic(design.WEIGHTING))
    files.write_text(folder / "out_amp.spice", out_amp.schematic())
    files.write_text(folder / "tap_bias.spice", tap_bias.schematic())
    files.write_text(folder / "chain_lines.spice", chain.schematic(design.WEIGHTING))



if __name__ == "__main__":
    inputs.one_line_errors("runtap.cells.netlist")
    write(sys.argv[1] if len(sys.argv) > 1 else "cells")
