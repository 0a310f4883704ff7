import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from runtap.checks import readback
from runtap.kit import draw, stack

LAYER = "TopMetal2"


class TraceError(ValueError):
    pass


@dataclass(frozen=True)
class Trace:
    """a drawn path: its spine in um and its width in um"""
    points: tuple
    width: float

    @property
    def ends(self):
        return self.points[0], self.points[-1]

    def segments(self):
        return [math.dist(first, second) for first, second in zip(self.points, self.points[1:])]

    @property
    def length(self):
        return sum(self.segments())

    def manhattan(self):
        return all(abs(x0 - x1) < 1e-9 or abs(y0 - y1) < 1e-9
                   for (x0, y0), (x1, y1) in zip(self.points, self.points[1:]))

    def straights(self):
        """lengths between the bends' reference planes, half a width from each corner"""
        pieces = self.segments()
        return [piece - self.width / 2 * ((index > 0) + (index < len(pieces) - 1))
                for index, piece in enumerate(pieces)]

    def reversed(self):
        return Trace(tuple(reversed(self.points)), self.width)

    def moved(self, x, y):
        return Trace(tuple((px + x, py + y) for px, py in self.points), self.width)

    def distance(self, other):
        """the largest offset of a point or of the width, or infinity for another number of points"""
        if len(self.points) != len(other.points):
            return math.inf
        offsets = [math.dist(mine, theirs) for mine, theirs in zip(self.points, other.points)]
        return max(offsets + [abs(self.width - other.width)])


def describe(trace):
    # adding zero turns a negative zero into a zero
    (x0, y0), (x1, y1) = ((x + 0.0, y + 0.0) for x, y in trace.ends)
    return f"{trace.width:g} um path from ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) with {len(trace.points)} points"


def read(cell, layer=LAYER):
    """every path on the layer's drawing in the cell and below it, in the cell's coordinates; any other shape
    there must be a pad, inside a shape on the layer's pin"""
    layout = cell.layout()
    index = layout.find_layer(*stack.layer(f"{layer}.drawing"))
    if index is None:
        return []
    pins = layout.find_layer(*stack.layer(f"{layer}.pin"))
    pads = db.Region() if pins is None else db.Region(cell.begin_shapes_rec(pins)).merged()
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_path():
            path = shape.path.transformed(shapes.trans()).to_dtype(layout.dbu)
            if path.bgn_ext or path.end_ext or path.round:
                raise TraceError(f"{shapes.cell().name}: a {layer} path has extended or round ends, which no "
                                 f"line model takes")
            points = tuple((round(point.x, 6), round(point.y, 6)) for point in path.each_point())
            found.append(Trace(points, round(path.width, 6)))
        elif shape.polygon is not None:
            outline = shape.polygon.transformed(shapes.trans())
            if not (db.Region(outline) - pads).is_empty():
                box = outline.bbox().to_dtype(layout.dbu)
                raise TraceError(f"{shapes.cell().name}: a {layer} shape from ({box.left:g}, {box.bottom:g}) to "
                                 f"({box.right:g}, {box.top:g}) in {cell.name} is neither a path nor a pin's pad, "
                                 f"so no line model reads it")
        shapes.next()
    return found


def written(cell):
    """the cell and its children written to a GDS stream and loaded again"""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.add_cell(cell.cell_index())
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{cell.name}.gds"
        cell.layout().write(str(path), options)
        return readback.load(path, top=cell.name, error=TraceError)


def read_back(cell, layer=LAYER):
    """the cell's paths as a GDS reader finds them"""
    layout, top = written(cell)
    return read(top, layer)


def read_gds(path, top=None, layer=LAYER):
    layout, cell = readback.load(path, top=top, error=TraceError)
    return read(cell, layer)


def match(found, planned, name, tolerance=draw.GRID_UM):
    """the read traces in the plan's order and direction; a plan with no read trace within tolerance
    (one grid step) of it, or a read trace left over, is an error"""
    if len(found) != len(planned):
        raise TraceError(f"{name}: {len(found)} {LAYER} paths read back, the plan has {len(planned)}")
    left, ordered = list(found), []
    for plan in planned:
        options = [(min(plan.distance(trace), plan.distance(trace.reversed())), index)
                   for index, trace in enumerate(left)]
        offset, index = min(options)
        if offset > tolerance + 1e-9:
            nearest = left[index]
            raise TraceError(f"{name}: the read geometry differs from the plan by {offset:.3f} um, over one grid "
                             f"step; plan {describe(plan)}, read {describe(nearest)}")
        trace = left.pop(index)
        ordered.append(trace if plan.distance(trace) <= plan.distance(trace.reversed()) else trace.reversed())
    return ordered


def check_ports(traces, ports, name, tolerance=draw.GRID_UM):
    """every port on its own end of a read trace, with that trace's width"""
    taken = set()
    for port in ports:
        ends = [(index, side) for index, trace in enumerate(traces) for side, end in enumerate(trace.ends)
                if math.dist((port.x, port.y), end) <= tolerance + 1e-9
                and abs(trace.width - port.width) <= tolerance + 1e-9]
        if not ends:
            raise TraceError(f"{name}: port {port.name} at ({port.x:g}, {port.y:g}), {port.width:g} um wide, lies "
                             f"on no end of a read {LAYER} path of its width")
        if ends[0] in taken:
            raise TraceError(f"{name}: port {port.name} lies on the same path end as another port")
        taken.add(ends[0])
