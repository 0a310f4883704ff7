import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from runtap.checks import readback
from runtap.checks.readback import FlatView, first_line

GROUND = "gnd"


class RingCheckError(RuntimeError):
    pass


@dataclass
class Survey:
    devices: int = 0
    rings: int = 0
    faults: list = field(default_factory=list)


def load(gds_path, top=None):
    return readback.load(gds_path, top, RingCheckError)


def place(polygon, dbu):
    centre = polygon.bbox().center()
    return f"npn13G2 at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def survey(layout, cell):
    view = FlatView(layout, cell)
    result = Survey()
    devices = view.region("TRANS.drawing").merged()
    result.devices = devices.count()
    if result.devices == 0:
        result.faults.append("no npn13G2 found")
        return result

    ptap = ((view.region("Activ.drawing") & view.region("pSD.drawing"))
            - view.region("nSD.drawing")).merged()
    ground_contacts = view.region("Cont.drawing").overlapping(readback.net(view, GROUND).metals["Metal1"])

    # holes of closed rings
    holes = []
    taps = list(ptap.each())
    for number, ring in enumerate(taps):
        if ring.holes() == 0:
            continue
        tied = not db.Region(ring).overlapping(ground_contacts).is_empty()
        for hole in range(ring.holes()):
            holes.append((db.Polygon(list(ring.each_point_hole(hole))), number, tied))

    rings = set()
    for device in devices.each():
        box = device.bbox()
        enclosing = [(number, tied) for hole, number, tied in holes
                     if box.inside(hole.bbox())
                     and (db.Region(device) - db.Region(hole)).is_empty()]
        rings.update(number for number, _ in enclosing)
        if any(tied for _, tied in enclosing):
            continue
        if enclosing:
            problem = "ring not tied to gnd"
        elif any(box.inside(tap.bbox()) for tap in taps):
            problem = "ring not closed"
        else:
            problem = "no ptap ring"
        result.faults.append(f"{place(device, layout.dbu)}: {problem}")
    result.rings = len(rings)
    return result


def check(gds_path, top=None):
    layout, cell = load(gds_path, top)
    return survey(layout, cell).faults


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="check-rings",
        description="check that every npn13G2 sits in a closed ptap ring tied to gnd")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--top", help="top cell name, needed when a file has several")
    arguments = parser.parse_args(argv)

    devices = rings = faults = 0
    checked = 0
    errors = []
    for name in arguments.files:
        try:
            result = survey(*load(name, arguments.top))
        except Exception as error:
            errors.append(f"check-rings: {name}: {first_line(error)}")
            continue
        checked += 1
        for fault in result.faults:
            print(f"{name}: {fault}")
        devices += result.devices
        rings += result.rings
        faults += len(result.faults)

    if checked:
        print(f"check-rings: {devices} npn13G2 in {rings} rings, {faults} faults")
    for error in errors:
        print(error)
    return 0 if not errors and faults == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
