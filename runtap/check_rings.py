import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from runtap import stack

CONDUCTORS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
GROUND = "gnd"


class RingCheckError(RuntimeError):
    pass


@dataclass
class Survey:
    devices: int = 0
    rings: int = 0
    faults: list = field(default_factory=list)


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def load(gds_path, top=None):
    path = Path(gds_path)
    if not path.is_file():
        raise RingCheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"cannot read: {first_line(error)}") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RingCheckError(f"no cell {top!r}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RingCheckError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RingCheckError(f"several top cells ({names}), choose one with --top")
    return layout, tops[0]


class FlatView:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        return self.layout.find_layer(*stack.layer(name))

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, name):
        index = self.index(name)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))


def ground_metal1(view):
    metals = [view.region(f"{name}.drawing").merged() for name in CONDUCTORS]
    vias = [view.region(f"{name}.drawing") for name in VIAS]

    # seed from labels
    net = []
    for name, metal in zip(CONDUCTORS, metals):
        labels = view.texts(f"{name}.text") + view.texts(f"{name}.pin")
        net.append(metal.interacting(labels.with_text(GROUND, False)))

    # flood fill through the vias
    size = -1
    while size != sum(piece.count() for piece in net):
        size = sum(piece.count() for piece in net)
        for level, via in enumerate(vias):
            joined = via.overlapping(net[level]) + via.overlapping(net[level + 1])
            net[level] = net[level] | metals[level].overlapping(joined)
            net[level + 1] = net[level + 1] | metals[level + 1].overlapping(joined)
    return net[0]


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
    ground_contacts = view.region("Cont.drawing").overlapping(ground_metal1(view))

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
