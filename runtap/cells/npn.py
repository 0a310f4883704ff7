from dataclasses import dataclass

import klayout.db as db

from runtap.kit import devices, draw, stack

DBU = 0.001
EMITTER_LENGTH_UM = 0.9
EMITTER_WIDTH_UM = 0.07
RING_WIDTH_UM = 0.5
STRAP_UM = 0.6


@dataclass(frozen=True)
class Unit:
    """where a placed npn13G2 can be reached, in um of the parent cell"""
    x: float
    y: float
    ring: db.DBox
    collector: db.DBox
    base: db.DBox
    emitter: db.DBox


def _boxes(cell, name):
    return [shape.dbbox() for shape in cell.each_shape(draw.index(cell.layout(), name))]


def device(layout, nx=1):
    if not 1 <= nx <= 10:
        raise ValueError(f"nx = {nx}: npn13G2 takes 1 to 10 emitters")
    return devices.pcell(layout, "npn13G2", Nx=nx, le=devices.um(EMITTER_LENGTH_UM), we=devices.um(EMITTER_WIDTH_UM))


def _ring_box(device_cell):
    """outer edge of the PCell's own Activ ring, which the guard ring is drawn on"""
    activ = db.Region(device_cell.begin_shapes_rec(draw.index(device_cell.layout(), "Activ.drawing"))).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
    if len(rings) != 1:
        raise stack.KitError(f"npn13G2 PCell drew {len(rings)} Activ rings, expected one")
    return rings[0].bbox().to_dtype(DBU)


def place(cell, x, y, nx=1):
    """an npn13G2 with its collector and base brought out of the ring on Metal2, up and down"""
    layout = cell.layout()
    part = device(layout, nx)
    draw.instance(cell, part, x, y)
    metal1 = sorted(_boxes(part, "Metal1.pin"), key=lambda item: item.center().y)
    metal2 = _boxes(part, "Metal2.pin")
    if len(metal1) != 2 or len(metal2) != 1:
        raise stack.KitError("npn13G2 PCell pins are not one collector, one base and one emitter")
    base, collector = (item.moved(db.DVector(x, y)) for item in metal1)
    emitter = _boxes(part, "Metal2.drawing")[0].moved(db.DVector(x, y))
    ring = _ring_box(part).moved(db.DVector(x, y))

    # collector up, base down, through the ring on Metal2, clear of the emitter's wide Metal2 (M2.e)
    space = stack.rule("Mn_e")
    collector = db.DBox(collector.left, max(collector.bottom, emitter.top + space), collector.right, collector.top)
    base = db.DBox(base.left, base.bottom, base.right, min(base.top, emitter.bottom - space))
    for pad, edge in ((collector, ring.top + STRAP_UM), (base, ring.bottom - STRAP_UM)):
        draw.box(cell, "Metal2.drawing", pad.left, pad.bottom, pad.right, pad.top)
        draw.via1(cell, pad.left, pad.bottom, pad.right, pad.top)
        draw.box(cell, "Metal2.drawing", pad.center().x - 0.4, pad.center().y, pad.center().x + 0.4, edge)
    return Unit(x, y, ring, collector, base, emitter)


def guard_ring(cell, unit):
    """contacts and Metal1 on the PCell's Activ ring, which make it a ptap ring"""
    outer = unit.ring
    inner = outer.enlarged(-RING_WIDTH_UM, -RING_WIDTH_UM)
    ring = db.Region(outer.to_itype(DBU)) - db.Region(inner.to_itype(DBU))
    draw.region(cell, "Activ.drawing", ring)
    draw.region(cell, "pSD.drawing", db.Region(outer.enlarged(0.2, 0.2).to_itype(DBU))
                - db.Region(inner.enlarged(-0.2, -0.2).to_itype(DBU)))
    draw.region(cell, "Metal1.drawing", ring)

    size = stack.rule("Cnt_a")
    pitch = size + stack.rule("Cnt_b")
    margin = (RING_WIDTH_UM - size) / 2
    count = int((outer.width() - 2 * margin - size) // pitch) + 1
    for side in (outer.bottom + margin, outer.top - margin - size):
        for column in range(count):
            x = outer.left + margin + column * pitch
            draw.box(cell, "Cont.drawing", x, side, x + size, side + size)
    low = inner.bottom + stack.rule("Cnt_b")
    count = int((inner.height() - 2 * stack.rule("Cnt_b") - size) // pitch) + 1
    for side in (outer.left + margin, outer.right - margin - size):
        for row in range(count):
            y = low + row * pitch
            draw.box(cell, "Cont.drawing", side, y, side + size, y + size)


def ground_emitter(cell, unit):
    """emitter strap on Metal2 to the left side of the ring"""
    emitter = unit.emitter
    left = unit.ring.left
    draw.box(cell, "Metal2.drawing", left, emitter.bottom, emitter.right, emitter.top)
    draw.via1(cell, left, emitter.bottom, left + RING_WIDTH_UM, emitter.top)


def tie_off(cell, unit):
    """a dummy: collector, base and emitter all on the ring"""
    draw.box(cell, "Metal2.drawing", min(unit.base.left, unit.collector.left), unit.base.bottom,
             max(unit.base.right, unit.collector.right), unit.collector.top)
    ground_emitter(cell, unit)


def npn13g2_ring(layout, nx=1, name="npn13g2_ring"):
    cell = layout.create_cell(name)
    unit = place(cell, 0, 0, nx)
    guard_ring(cell, unit)
    ring = unit.ring
    draw.pin(cell, "Metal2", "c", unit.collector.center().x - 0.4, ring.top, unit.collector.center().x + 0.4,
             ring.top + STRAP_UM)
    draw.pin(cell, "Metal2", "b", unit.base.center().x - 0.4, ring.bottom - STRAP_UM, unit.base.center().x + 0.4,
             ring.bottom)
    draw.pin(cell, "Metal2", "e", unit.emitter.left, unit.emitter.bottom, unit.emitter.right, unit.emitter.top)
    draw.pin(cell, "Metal1", "gnd", ring.left, ring.bottom, ring.left + RING_WIDTH_UM, ring.top)
    return cell
