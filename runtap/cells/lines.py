import math
import numbers
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from runtap.checks import tracer
from runtap.kit import draw, inputs, stack
from runtap.models import line_model

LAYER = "TopMetal2"
GROUND = "Metal1"
# the least meander spacing and the most legs for which leg coupling moves a delay section by under 0.1%,
# and the ground beyond a line's edge for which its finite width does the same (Lines, Delay budget)
SPACING_HEIGHTS = 35
MOST_LEGS = 8
GROUND_HEIGHTS = 10
TIE_UM = 0.5
# widest Metal1 left unslit along a line, under the 30 um of Slt.c
SOLID_UM = 26.0
SLIT_STEP_UM = 14.0
SLIT_PIECE_UM = 16.0
SLIT_BRIDGE_UM = 2.0
SLIT_EDGE_UM = 1.5


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    """where a line ends: centre in um, the direction it faces in degrees, width in um"""
    name: str
    x: float
    y: float
    angle: int
    width: float
    layer: str = LAYER


@dataclass(frozen=True)
class Primitive:
    """a drawn cell, its ports, its model in spice and the TopMetal2 paths that the model was written from"""
    cell: db.Cell
    ports: tuple
    spice: str
    traces: tuple = ()

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.cell.name} has no port {name!r}")


def _on_grid(name, value):
    steps = value / draw.GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"{name} {value!r} um is off the {draw.GRID_UM} um grid")


def _check_width(width):
    width = inputs.number("width", width, "um", LayoutError)
    least = stack.rule("TM2_a")
    if width < least - 1e-9:
        raise LayoutError(f"width {width} um is below TopMetal2's minimum of {least} um (TM2.a)")
    widest = stack.rule("Slt_c")
    if width > widest + 1e-9:
        raise LayoutError(f"width {width} um is above {widest} um, where TopMetal2 needs slits (Slt.c)")

    # both edges of a path on the grid need an even number of grid steps
    steps = width / draw.GRID_UM
    if abs(steps - round(steps)) > 1e-6 or round(steps) % 2:
        raise LayoutError(f"width {width} um puts the path's edges off the {draw.GRID_UM} um grid")
    return width


def _check_length(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise LayoutError(f"{name} {value!r} um must be a positive number")
    value = float(value)
    if value > inputs.LONGEST_UM:
        raise LayoutError(f"{name} {value} um is over the library's longest of {inputs.LONGEST_UM:g} um")
    _on_grid(name, value)
    return value


def _check_name(name, layout):
    inputs.name("cell name", name, LayoutError)
    if layout.has_cell(name):
        raise LayoutError(f"cell {name!r} is drawn already")


def _name(kind, **values):
    return kind + "".join(f"_{key[0]}{value:g}".replace(".", "p") for key, value in values.items())


@dataclass(frozen=True)
class Meander:
    """a serpentine of vertical legs joined alternately at the top and the bottom, with a lead at each end"""
    width: float
    length: float
    spacing: float
    legs: int
    leads: tuple

    @property
    def pitch(self):
        return self.width + self.spacing

    @property
    def leg(self):
        return (self.length - sum(self.leads) - (self.legs - 1) * self.pitch) / self.legs

    def spine(self):
        """centreline points in um, from port a at the origin"""
        x, points = self.leads[0], [(0.0, 0.0)]
        for index in range(self.legs):
            low, high = (0.0, self.leg) if index % 2 == 0 else (self.leg, 0.0)
            points += [(x, low), (x, high)]
            x += self.pitch
        x -= self.pitch
        points.append((x + self.leads[1], 0.0))
        return [(draw.snap(x), draw.snap(y)) for x, y in points]

    def trace(self):
        return tracer.Trace(tuple(self.spine()), self.width)


def least_spacing():
    return draw.snap(SPACING_HEIGHTS * line_model.cross_section().height / stack.MICRON, up=True)


def least_lead(width):
    """a lead that keeps the ground margin beyond the outer legs"""
    return draw.snap(width / 2 + margin(width), up=True)


def meander_plan(width, length, spacing, legs=2, leads=None):
    width = _check_width(width)
    length = _check_length("length", length)
    spacing = _check_length("spacing", spacing)
    if isinstance(legs, bool) or not isinstance(legs, numbers.Integral) or legs < 2 or legs % 2:
        raise LayoutError(f"legs {legs!r} must be an even number of at least 2, so that both ports face sideways")
    legs = int(legs)
    if legs > MOST_LEGS:
        raise LayoutError(f"legs {legs} are more than the {MOST_LEGS} over which the leg coupling was computed")
    least = least_spacing()
    if spacing < least - 1e-9:
        raise LayoutError(f"spacing {spacing} um is below the {least:g} um ({SPACING_HEIGHTS} substrate heights) "
                          f"that the meander model needs, where it neglects coupling between legs")
    shortest = least_lead(width)
    if leads is None:
        leads = (shortest, shortest)
    elif not isinstance(leads, (tuple, list)) or len(leads) != 2:
        raise LayoutError(f"leads {leads!r} must be two lengths in um, the lead at port a and the lead at port b")
    leads = tuple(_check_length("lead", lead) for lead in leads)
    for lead in leads:
        if lead < shortest - 1e-9:
            raise LayoutError(f"lead {lead} um is shorter than the {shortest:g} um that keeps the ground's "
                              f"margin beyond the outer legs")
    plan = Meander(width, length, spacing, legs, leads)
    if plan.leg < 2 * width - 1e-9:
        raise LayoutError(f"length {length} um is too short to fold into {legs} legs at {spacing} um spacing: "
                          f"each leg would be {plan.leg:.3f} um, under the {2 * width:g} um that two bends need")
    _on_grid("leg", plan.leg)
    drawn = plan.trace().length
    if abs(drawn - length) > 1e-6:
        raise LayoutError(f"length {length} um is not what the meander's spine draws, {drawn:.3f} um")
    return plan


def _check_trace(trace):
    """a path that the line model takes: straights of some length joined by right-angle bends"""
    if not isinstance(trace, tracer.Trace):
        raise LayoutError(f"trace {trace!r} is not a tracer.Trace")
    inputs.number("trace width", trace.width, "um", LayoutError)
    points = trace.points
    if len(points) < 2:
        raise LayoutError(f"trace {points!r} has fewer than two points, so no line to model")
    for point in points:
        if not isinstance(point, (tuple, list)) or len(point) != 2:
            raise LayoutError(f"trace point {point!r} is not an x and a y")
        for value in point:
            inputs.number("trace coordinate", value, "um", LayoutError)
    if not trace.manhattan():
        raise LayoutError(f"{tracer.describe(trace)} runs off the x and y axes, and the line model "
                          f"takes right-angle bends only")
    for (x0, y0), (x1, y1), (x2, y2) in zip(points, points[1:], points[2:]):
        if abs((x1 - x0) * (x2 - x1) + (y1 - y0) * (y2 - y1)) > 1e-9:
            raise LayoutError(f"{tracer.describe(trace)} does not turn by a right angle at ({x1:g}, {y1:g}), "
                              f"where the line model has a right-angle bend")
    for index, piece in enumerate(trace.straights()):
        if piece <= 1e-9:
            raise LayoutError(f"{tracer.describe(trace)} leaves straight {index} {piece:g} um long between "
                              f"the bends' reference planes")
    if trace.length > inputs.LONGEST_UM:
        raise LayoutError(f"{tracer.describe(trace)} is {trace.length:g} um long, over the library's longest of "
                          f"{inputs.LONGEST_UM:g} um")


def trace_abcd(trace, frequency, section=None):
    """a Manhattan path as its straights and right-angle bends"""
    _check_trace(trace)
    section = section or line_model.cross_section()
    width = trace.width * stack.MICRON
    model = line_model.line(width, frequency, section)
    corner = line_model.bend(width, section).abcd(frequency)
    result = np.eye(2, dtype=complex)
    for index, piece in enumerate(trace.straights()):
        if index:
            result = result @ corner
        result = result @ model.abcd(piece * stack.MICRON)
    return result


def read_back(cell, planned, ports):
    """the cell's paths from its written GDS, in the plan's order; read geometry off the plan raises"""
    try:
        found = tracer.match(tracer.read_back(cell), planned, cell.name)
        tracer.check_ports(found, ports, cell.name)
    except tracer.TraceError as error:
        raise LayoutError(str(error)) from None
    return tuple(found)


def _ground(cell, region, ties, line, clearance, clear=None, unslit=None):
    """the Metal1 ground under a line, tied to the substrate along its long edges and slit in rows that
    follow the line from clearance um beyond its edges; a clear box in um is left open for a device,
    and an unslit box keeps slits away from its vias and ties"""
    dbu = layout_dbu(cell)
    box = region.bbox().to_dtype(dbu)
    hole = db.Region() if clear is None else db.Region(clear.to_itype(dbu))
    solid = hole if unslit is None else hole + db.Region(unslit.to_itype(dbu))
    draw.region(cell, f"{GROUND}.drawing", db.Region(box.to_itype(dbu)) - hole)
    inset = 0.3
    for edge in ties:
        if edge in ("bottom", "top"):
            y = box.bottom + inset if edge == "bottom" else box.top - inset - TIE_UM
            tie = db.DBox(box.left + inset, y, box.right - inset, y + TIE_UM)
        else:
            x = box.left + inset if edge == "left" else box.right - inset - TIE_UM
            tie = db.DBox(x, box.bottom + inset, x + TIE_UM, box.top - inset)
        draw.box(cell, "Activ.drawing", tie.left, tie.bottom, tie.right, tie.top)
        wide = tie.enlarged(0.2, 0.2)
        draw.box(cell, "pSD.drawing", wide.left, wide.bottom, wide.right, wide.top)
        draw.via_row(cell, "Cont.drawing", stack.rule("Cnt_a"), stack.rule("Cnt_b"), tie.left, tie.bottom,
                     tie.right, tie.top, stack.rule("Cnt_c"), stack.rule("Cnt_c"))

    # bands at clearance, then every step, from the line
    thickness = stack.rule("Slt_a")
    room = db.Region(box.enlarged(-SLIT_EDGE_UM, -SLIT_EDGE_UM).to_itype(dbu))
    bands = db.Region()
    distance = clearance
    while distance < max(box.width(), box.height()):
        bands += line.sized(round((distance + thickness) / dbu)) - line.sized(round(distance / dbu))
        distance += SLIT_STEP_UM
    bands = (bands & room).merged()

    # runs along x and along y, cut into pieces under Slt.b with metal bridges between them
    # the runs along x keep the corners, which would otherwise open a gap in the row at every bend
    reach = round(thickness / dbu)
    along_x = bands.sized(-reach, 0, 2).sized(reach, 0, 2)
    along_y = bands.sized(0, -reach, 2).sized(0, reach, 2)
    pitch = SLIT_PIECE_UM + SLIT_BRIDGE_UM
    columns, rows = db.Region(), db.Region()
    for step in range(math.ceil(box.width() / pitch) + 1):
        x = box.left + step * pitch
        columns.insert(db.DBox(x, box.bottom, x + SLIT_PIECE_UM, box.top).to_itype(dbu))
    for step in range(math.ceil(box.height() / pitch) + 1):
        y = box.bottom + step * pitch
        rows.insert(db.DBox(box.left, y, box.right, y + SLIT_PIECE_UM).to_itype(dbu))
    bridge = round(SLIT_BRIDGE_UM / dbu)
    slits = (along_x & columns) + ((along_y & rows) - along_x.sized(bridge))

    # a corner that the pieces cut short is put back whole behind bridges, because the gap it leaves at an
    # inner bend of a long lead joins the plates on both sides of the row past Slt.c
    corners = (along_x & along_y).merged()
    lost = corners.interacting(corners - slits)
    slits = (slits - lost.sized(bridge)) + lost

    # pieces under Slt.a's width go
    least = reach // 2 - 2
    slits = slits.merged() - solid.sized(round(SLIT_EDGE_UM / dbu))
    draw.region(cell, f"{GROUND}.slit", slits.sized(-least).sized(least))


def layout_dbu(cell):
    return cell.layout().dbu


def margin(width, heights=None):
    """ground beyond each edge of the strip, GROUND_HEIGHTS substrate heights unless given, on the grid"""
    heights = GROUND_HEIGHTS if heights is None else heights
    height = line_model.cross_section().height / stack.MICRON
    return draw.snap(heights * height, up=True)


def _path(cell, points, width):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width)
    cell.shapes(draw.index(cell.layout(), f"{LAYER}.drawing")).insert(path)
    return db.Region(path.to_itype(layout_dbu(cell)).polygon())


def _ground_region(cell, points, width):
    spread = width / 2 + margin(width)
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    box = db.DBox(min(xs), min(ys) - spread, max(xs), max(ys) + spread)
    return db.Region(box.to_itype(layout_dbu(cell)))


def microstrip(layout, width, length, name=None):
    """a straight line on TopMetal2 along +x over a Metal1 ground strip; ports a (west) and b (east)"""
    draw.check_layout(layout, LayoutError)
    width = _check_width(width)
    length = _check_length("length", length)
    name = _name("microstrip", width=width, length=length) if name is None else name
    _check_name(name, layout)
    cell = layout.create_cell(name)
    points = [(0.0, 0.0), (length, 0.0)]
    line = _path(cell, points, width)
    clearance = max(0.0, draw.snap((SOLID_UM - width) / 2))
    _ground(cell, _ground_region(cell, points, width), ("bottom", "top"), line, clearance)
    ports = (Port("a", 0.0, 0.0, 180, width), Port("b", length, 0.0, 0, width))
    traces = read_back(cell, [tracer.Trace(tuple(points), width)], ports)
    spice = line_model.subcircuit(name, traces[0].width * stack.MICRON, traces[0].length * stack.MICRON)
    return Primitive(cell, ports, spice, traces)


def bend_spice(prefix, left, right, corner):
    """a bend's L-C-L tee between two nodes, and the name of its middle node"""
    middle = f"{prefix}m"
    return [f"l{prefix}a {left} {middle} {corner.inductance:.6e}",
            f"c{prefix} {middle} g {corner.capacitance:.6e}",
            f"l{prefix}b {middle} {right} {corner.inductance:.6e}"], middle


def trace_spice(name, trace, section=None):
    """a Manhattan path as ladders of its straights and tees of its bends"""
    inputs.name("subcircuit name", name, LayoutError)
    _check_trace(trace)
    section = section or line_model.cross_section()
    width = trace.width * stack.MICRON
    corner = line_model.bend(width, section)
    blocks, body = [], [f".subckt {name} a b g", f"* {line_model.NO_SOLVER}"]
    pieces = trace.straights()
    for index, piece in enumerate(pieces):
        left = "a" if index == 0 else f"p{index}"
        right = "b" if index == len(pieces) - 1 else f"q{index}"
        if index:
            body += bend_spice(f"bend{index}", f"q{index - 1}", f"p{index}", corner)[0]
        segment = f"{name}_s{index}"
        blocks.append(line_model.subcircuit(segment, width, piece * stack.MICRON, section))
        body.append(f"x{index} {left} {right} g {segment}")
    body += [".ends", ""]
    return "\n".join(blocks + body)


def meander(layout, width, length, spacing, legs=2, leads=None, name=None):
    """a serpentine on TopMetal2 over a Metal1 ground; ports a (west) and b (east) on y = 0"""
    draw.check_layout(layout, LayoutError)
    plan = meander_plan(width, length, spacing, legs, leads)
    name = _name("meander", width=plan.width, length=plan.length, spacing=plan.spacing, n=plan.legs) \
        if name is None else name
    _check_name(name, layout)
    cell = layout.create_cell(name)
    points = plan.spine()
    line = _path(cell, points, width)

    # clearance small enough for a row of slits between the legs
    between = draw.snap((spacing - stack.rule("Slt_a")) / 2 - 0.1)
    clearance = max(0.0, min(draw.snap((SOLID_UM - width) / 2), between))
    _ground(cell, _ground_region(cell, points, width), ("bottom", "top"), line, clearance)
    end = points[-1]
    ports = (Port("a", 0.0, 0.0, 180, width), Port("b", end[0], 0.0, 0, width))
    traces = read_back(cell, [plan.trace()], ports)
    return Primitive(cell, ports, trace_spice(name, traces[0]), traces)
