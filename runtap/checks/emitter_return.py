from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from runtap import design
from runtap.checks import mesh, readback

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
