import math

import klayout.db as db

from runtap.kit import devices, stack


GRID_UM = 0.005


def snap(value, up=False):
    """on the manufacturing grid; up rounds towards +inf so that a centred array stays inside"""
    steps = value / GRID_UM
    return GRID_UM * (math.ceil(steps - 1e-6) if up else round(steps))


def check_layout(layout, error):
    """a layout whose database unit divides the grid, so that every point on the grid is drawn where it is asked"""
    if not isinstance(layout, db.Layout):
        raise error(f"layout {layout!r} is not a KLayout layout")
    steps = GRID_UM / layout.dbu
    if abs(steps - round(steps)) > 1e-6:
        raise error(f"layout database unit {layout.dbu:g} um does not divide the {GRID_UM} um grid")


def index(layout, name):
    layer, datatype = stack.layer(name)
    return layout.layer(layer, datatype)


def box(cell, name, x0, y0, x1, y1):
    """a rectangle in um on a layer named as in the kit, such as 'Metal2.drawing'"""
    layout = cell.layout()
    cell.shapes(index(layout, name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def region(cell, name, shapes):
    cell.shapes(index(cell.layout(), name)).insert(shapes)


def pin(cell, metal, text, x0, y0, x1, y1):
    """a port: its pin shape and its label, both on the metal that carries it"""
    box(cell, f"{metal}.drawing", x0, y0, x1, y1)
    box(cell, f"{metal}.pin", x0, y0, x1, y1)
    label = db.DText(text, db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2)))
    cell.shapes(index(cell.layout(), f"{metal}.text")).insert(label)


def instance(cell, child, x, y, rotation=0):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, False, db.DVector(x, y))))


def shapes_of(cell, name):
    """merged shapes of one layer in a cell and its children, in dbu"""
    return db.Region(cell.begin_shapes_rec(index(cell.layout(), name))).merged()


def via_row(cell, name, size, space, x0, y0, x1, y1, enclosure, end_enclosure):
    """as many square vias as fit in the box, centred, with the end enclosure along its longer side"""
    pitch = size + space
    long_x = x1 - x0 >= y1 - y0
    width = x1 - x0 - 2 * (end_enclosure if long_x else enclosure)
    height = y1 - y0 - 2 * (enclosure if long_x else end_enclosure)
    columns = int((width - size) // pitch + 1 + 1e-9)
    rows = int((height - size) // pitch + 1 + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"{name}: box {x1 - x0:.3f} x {y1 - y0:.3f} um holds no via of {size} um")
    left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2, up=True)
    bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2, up=True)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, name, x, y, x + size, y + size)
    return columns * rows


def via1(cell, x0, y0, x1, y1):
    return via_row(cell, "Via1.drawing", stack.rule("V1_a"), stack.rule("V1_b"), x0, y0, x1, y1,
                   stack.rule("V1_c"), stack.rule("V1_c1"))


def via_stack(layout, bottom, top, columns=2, rows=2):
    return devices.pcell(layout, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
