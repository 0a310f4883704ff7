import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from runtap import design, mesh, netlist, readback
from runtap.rst import list_table

GROUND = "gnd"
STEP_UM = 0.25
# returns are compared with the emitters tied straight to ground, at the pin, and at the
# Metal1 foot of the pin's stack, where the review's reduction of the rails ended
CASES = ("plain", "series", "pin", "metal1")
BIAS_V = 0.87


class ReturnError(RuntimeError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    stage: int
    tap: int
    device: db.Box
    emitter: db.Box


def units(view, parameters=design.DEFAULT):
    """the row's active units named as in its schematic, read from the device markers, stage rows bottom up"""
    devices = [polygon.bbox() for polygon in view.region("TRANS.drawing").merged().each()]
    windows = view.region("EmWind.drawing")
    rows = {}
    for device in devices:
        rows.setdefault(device.center().y, []).append(device)
    if len(rows) != parameters.stages:
        raise ReturnError(f"{len(rows)} rows of npn13G2, expected {parameters.stages}")

    found = []
    for stage, y in enumerate(sorted(rows)):
        row = sorted(rows[y], key=lambda box: box.center().x)
        counts = [parameters.units(stage, tap) for tap in range(parameters.taps)]
        if len(row) != sum(counts) + 2:
            raise ReturnError(f"stage {stage + 1} has {len(row)} npn13G2, expected {sum(counts)} and two dummies")
        position = 1
        for tap, count in enumerate(counts):
            for unit in range(count):
                device = row[position]
                window = windows.interacting(db.Region(device))
                if window.count() != 1:
                    raise ReturnError(f"npn13G2 at {device.center()} has {window.count()} emitter windows")
                name = f"q{stage + 1}_{tap + 1}_{unit + 1}"
                found.append(Unit(name, stage + 1, tap + 1, device, window.bbox()))
                position += 1
    return found


@dataclass
class Returns:
    units: list
    pin: tuple
    metal1: tuple
    ohms_pin: dict
    ohms_metal1: dict
    emitter_um: dict
    collector_um: dict


def measure(gds_path, parameters=design.DEFAULT, step_um=STEP_UM):
    layout, cell = readback.load(gds_path, "tap_row", ReturnError)
    view = readback.FlatView(layout, cell)
    found = units(view, parameters)
    ground = readback.net(view, GROUND)
    pin = readback.pin_box(view, "TopMetal2", GROUND)
    emitters = [mesh.Terminal(unit.name, "Metal1", unit.emitter) for unit in found]

    to_pin = mesh.Mesh(ground, emitters + [mesh.Terminal(GROUND, "TopMetal2", pin)], layout.dbu, step_um)
    to_metal1 = mesh.Mesh(ground, emitters + [mesh.Terminal(GROUND, "Metal1", pin)], layout.dbu, step_um)

    # collector runs of the last stage, from the device's Metal1 to the collector pin
    collector_um = {}
    for tap in range(1, parameters.taps + 1):
        name = f"c{parameters.stages}_{tap}"
        last = [unit for unit in found if unit.stage == parameters.stages and unit.tap == tap]
        terminals = [mesh.Terminal(unit.name, "Metal1", unit.device) for unit in last]
        terminals.append(mesh.Terminal(name, "TopMetal2", readback.pin_box(view, "TopMetal2", name)))
        collector_um.update(mesh.Mesh(readback.net(view, name), terminals, layout.dbu, step_um).lengths(name))

    return Returns(found, to_pin.conductances(GROUND), to_metal1.conductances(GROUND), to_pin.resistances(GROUND),
                   to_metal1.resistances(GROUND), to_pin.lengths(GROUND), collector_um)


def _network(matrix, names, suffix):
    """resistors of a reduced conductance matrix between the emitters and to ground"""
    lines = []
    for row, name in enumerate(names):
        to_ground = matrix[row].sum()
        if to_ground <= 0:
            raise ReturnError(f"{name} has no conductance to ground in the reduced network")
        lines.append(f"r{name}_{suffix} e{name}_{suffix} 0 {1 / to_ground:.6g}")
        for column in range(row + 1, len(names)):
            if matrix[row, column] < 0:
                lines.append(f"r{name}_{names[column]}_{suffix} e{name}_{suffix} e{names[column]}_{suffix} "
                             f"{-1 / matrix[row, column]:.6g}")
    return lines


def deck(returns, parameters=design.DEFAULT):
    lines = [
        "row_return: collector currents of the tap row with its emitter return measured from the layout",
        "* written by runtap.emitter_return from build/gds/tap_row.gds and runtap.design; edit those, not this file",
        "* copies: plain has the emitters on ground, series a resistor each (its return with the others open),",
        "* pin the reduced mesh to the gnd pin, metal1 the reduced mesh to the Metal1 under that pin",
        "vsupply vcc 0 {vdd}",
        f"vbias1 vb1 0 {BIAS_V}",
        f"vbias2 vb2 0 {BIAS_V}",
    ]
    lines += [f"vbias{parameters.stages}_{tap} vb{parameters.stages}_{tap} 0 {BIAS_V}"
              for tap in range(1, parameters.taps + 1)]

    for case in CASES:
        lines.append(f"* {case}")
        for tap in range(1, parameters.taps + 1):
            for stage in range(1, parameters.stages + 1):
                node = f"{stage}_{tap}_{case}"
                lines.append(f"vc{node} vcc c{node} 0")
                lines.append(netlist.feed(f"xfeed{node}", f"b{node}", "0", parameters, stage, tap))
                for unit in range(1, parameters.units(stage - 1, tap - 1) + 1):
                    emitter = "0" if case == "plain" else f"eq{stage}_{tap}_{unit}_{case}"
                    lines.append(f"xq{node}_{unit} c{node} b{node} {emitter} 0 npn13g2_ring")
        names = [unit.name for unit in returns.units]
        if case == "series":
            lines += [f"r{name}_series e{name}_series 0 {returns.ohms_pin[name]:.6g}" for name in names]
        elif case == "pin":
            lines += _network(*returns.pin, case)
        elif case == "metal1":
            lines += _network(*returns.metal1, case)

    lines += [".control", "op"]
    for case in CASES:
        figures = []
        for stage in range(1, parameters.stages + 1):
            for tap in range(1, parameters.taps + 1):
                node = f"{stage}_{tap}_{case}"
                lines.append(f"let ic{node} = 1000 * i(vc{node})")
                figures.append(f"ic{node}")
        lines.append(f"let icc_{case} = " + " + ".join(figures))
        lines.append(f"print {' '.join(figures)} icc_{case}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def table(returns, parameters=design.DEFAULT):
    rows = []
    for unit in returns.units:
        if unit.stage != parameters.stages:
            continue
        rows.append([f"tap {unit.tap}, unit {unit.name.rsplit('_', 1)[1]}", f"{returns.ohms_pin[unit.name]:.2f}",
                     f"{returns.ohms_metal1[unit.name]:.2f}", f"{returns.emitter_um[unit.name]:.1f}",
                     f"{returns.collector_um[unit.name]:.1f}"])
    header = ["last-stage unit", "emitter return to the gnd pin, ohm", "to the Metal1 under the pin, ohm",
              "emitter path, um", "collector path, um"]
    note = (f".. written by runtap.emitter_return from build/gds/tap_row.gds on a {STEP_UM} um mesh; "
            "edit that, not this file")
    return note + "\n\n" + list_table(header, rows) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: python -m runtap.emitter_return TAP_ROW.gds DECK.sp TABLE.rst", file=sys.stderr)
        return 2
    try:
        returns = measure(arguments[0])
    except (ReturnError, readback.ReadError, mesh.MeshError) as error:
        print(f"emitter-return: {arguments[0]}: {readback.first_line(error)}", file=sys.stderr)
        return 1
    Path(arguments[1]).write_text(deck(returns))
    Path(arguments[2]).write_text(table(returns))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
