from dataclasses import dataclass

import klayout.db as db

from runtap.cells import lines, npn, passives, wilkinson
from runtap.kit import devices, draw

GAP_UM = 2.0
BUS_UM = 3.0
STRAP_UM = 2.0


@dataclass(frozen=True)
class Line:
    name: str
    width: float
    length: float
    spacing: float = 0.0
    legs: int = 0

    def primitive(self, layout):
        if self.legs:
            return lines.meander(layout, self.width, self.length, self.spacing, self.legs)
        return lines.microstrip(layout, self.width, self.length)


LINES = (
    Line("ms1", 2.0, 100.0),
    Line("ms2", 2.0, 300.0),
    Line("ms3", 6.38, 100.0),
    Line("ms4", 6.38, 300.0),
    Line("ms5", 15.58, 100.0),
    Line("ms6", 15.58, 300.0),
    Line("mn1", 6.38, 1200.0, 340.55, 2),
    Line("mn2", 15.58, 2000.0, 345.0, 4),
)


@dataclass(frozen=True)
class Part:
    """a lumped primitive or a divider, its pins in the gallery named after it"""
    name: str
    make: object
    pins: tuple

    def nets(self):
        if self.pins == ("p1",):
            return [self.name] * 3 + ["gnd"]
        return [f"{self.name}_{pin}" for pin in self.pins] + ["gnd"]


PARTS = (
    Part("ca1", lambda layout: passives.cmim_array(layout, 2, 2, 5.0), ("a", "b")),
    Part("ca2", lambda layout: passives.cmim_array(layout, 3, 3, 3.0), ("a", "b")),
    Part("rt1", lambda layout: passives.rppd_termination(layout, 50.0), ("a",)),
    Part("rt2", lambda layout: passives.rppd_termination(layout, 25.0), ("a",)),
    Part("ri1", lambda layout: passives.rppd_termination(layout, 100.0, grounded=False, span=wilkinson.SPAN_UM),
         ("a", "b")),
    # the arms join the ports in LVS, so a divider shows one net
    Part("wk1", lambda layout: wilkinson.wilkinson(layout, 50.0, 140e9), ("p1",)),
    Part("wk2", lambda layout: wilkinson.wilkinson(layout, 50.0, 105e9), ("p1",)),
)


def _pins(cell, metal):
    """a child's pin boxes by label"""
    layout = cell.layout()
    boxes = [shape.dbbox() for shape in cell.each_shape(draw.index(layout, f"{metal}.pin"))]
    found = {}
    for shape in cell.each_shape(draw.index(layout, f"{metal}.text")):
        text = shape.dtext
        found[text.string] = next(box for box in boxes if box.contains(db.DPoint(text.x, text.y)))
    return found


def _line_pin(cell, text, port, offset):
    # pin shape and label only: a drawn box would add a polygon beside the path that the tracer reads
    inward = db.DTrans(port.angle // 90, False, 0, 0) * db.DVector(-1, 0)
    centre = db.DPoint(port.x, port.y) + offset + inward * (port.width / 2)
    half = port.width / 2
    draw.box(cell, f"{port.layer}.pin", centre.x - half, centre.y - half, centre.x + half, centre.y + half)
    label = db.DText(text, db.DTrans(centre.to_v()))
    cell.shapes(draw.index(cell.layout(), f"{port.layer}.text")).insert(label)


def _lumped_pin(cell, text, port, offset):
    """a label on a part's own pad"""
    centre = db.DPoint(port.x, port.y) + offset
    half = port.width / 2
    draw.box(cell, f"{port.layer}.pin", centre.x - half, centre.y - half, centre.x + half, centre.y + half)
    cell.shapes(draw.index(cell.layout(), f"{port.layer}.text")).insert(db.DText(text, db.DTrans(centre.to_v())))


def schematics():
    """each part's own subcircuits, drawn in a scratch layout"""
    layout = devices.new_layout()
    return [part.make(layout).schematic for part in PARTS]


def gallery(layout, name="gallery"):
    cell = layout.create_cell(name)

    # lines in a column, port a on x = 0
    grounds = []
    bottom = 0.0
    for line in LINES:
        primitive = line.primitive(layout)
        start = primitive.port("a")
        box = primitive.cell.dbbox()
        offset = db.DVector(-start.x, bottom - box.bottom)
        draw.instance(cell, primitive.cell, offset.x, offset.y)
        _line_pin(cell, line.name, start, offset)
        ground = draw.shapes_of(primitive.cell, f"{lines.GROUND}.drawing").bbox().to_dtype(layout.dbu)
        grounds.append(ground.moved(offset))
        bottom = box.moved(offset).top + GAP_UM

    # ground bus along the west ends, joined by narrow straps so that no plate grows past Slt.c
    left = min(ground.left for ground in grounds)
    bus = db.DBox(left - GAP_UM - BUS_UM, grounds[0].bottom, left - GAP_UM, grounds[-1].top)
    draw.box(cell, f"{lines.GROUND}.drawing", bus.left, bus.bottom, bus.right, bus.top)
    for ground in grounds:
        middle = draw.snap(ground.center().y)
        draw.box(cell, f"{lines.GROUND}.drawing", bus.right, middle - STRAP_UM / 2, ground.left + STRAP_UM,
                 middle + STRAP_UM / 2)
    draw.pin(cell, lines.GROUND, "gnd", bus.left, bus.top - BUS_UM, bus.left + BUS_UM, bus.top)

    # lumped parts and dividers in a row above the lines, each strapped down to a ground bus
    row = bottom + 3 * GAP_UM + BUS_UM
    x = 0.0
    feet = []
    for part in PARTS:
        primitive = part.make(layout)
        box = primitive.cell.dbbox()
        offset = db.DVector(x - box.left, row - primitive.foot.bottom)
        draw.instance(cell, primitive.cell, offset.x, offset.y)
        for pin in part.pins:
            if pin == "p1":
                _line_pin(cell, part.name, primitive.port(pin), offset)
            else:
                _lumped_pin(cell, f"{part.name}_{pin}", primitive.port(pin), offset)
        feet.append(primitive.foot.moved(offset))
        x += box.width() + 4 * GAP_UM
    top = db.DBox(bus.left, row - GAP_UM - BUS_UM, x, row - GAP_UM)
    draw.box(cell, f"{lines.GROUND}.drawing", top.left, top.bottom, top.right, top.top)
    draw.box(cell, f"{lines.GROUND}.drawing", bus.left, bus.top, bus.right, top.top)
    for foot in feet:
        middle = foot.center().x
        half = min(STRAP_UM, foot.width()) / 2
        draw.box(cell, f"{lines.GROUND}.drawing", middle - half, top.top, middle + half, foot.bottom + 0.1)

    # npn ring with its east side under the bus
    ring = npn.npn13g2_ring(layout)
    metal = draw.shapes_of(ring, "Metal1.drawing").bbox().to_dtype(layout.dbu)
    offset = db.DVector(bus.left + npn.RING_WIDTH_UM - metal.right, bus.bottom - metal.bottom)
    draw.instance(cell, ring, offset.x, offset.y)
    for text, box in sorted(_pins(ring, "Metal2").items()):
        box = box.moved(offset)
        draw.pin(cell, "Metal2", text, box.left, box.bottom, box.right, box.top)
    return cell
