import math
import numbers
from dataclasses import dataclass

import klayout.db as db

from runtap import design
from runtap.kit import devices, draw, inputs, stack
from runtap.cells.lines import LayoutError, Port, Primitive, _check_name, _name, _on_grid

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12

# the kit's rppd model: head resistance in ohm um of width, and the width that
# weff and the model's xw add together
RPPD_HEAD_OHM_UM = 35.0
RPPD_WIDTH_GROWTH_UM = 0.012

# bodies of at least 1 um in both directions keep the kit's 10 nm w and l
# mismatch under 1%
BODY_LENGTH_UM = 1.0
NARROWEST_BODY_UM = 1.0
WIDEST_BODY_UM = 10.0
LONGEST_BODY_UM = 50.0
MOST_BODIES = 4
BODY_GAP_UM = 1.0

# lateral RF metal from a device terminal to the foot of its via stack
REACH_UM = 5.0
STACK_PITCH_UM = 4.0
TIE_UM = 0.5

MIM_GAP_UM = 1.2
MIM_LARGEST_UM = 75.0
# the ground plate under an array stays below Slt.c without slits
PLATE_UM = 26.0


@dataclass(frozen=True)
class Resistor:
    """an rppd set: bodies in parallel, each of one width and length in um"""
    ohms: float
    bodies: int
    width: float
    length: float
    series: float = 0.0

    @property
    def drawn_ohms(self):
        return rppd_ohms(self.width, self.length) / self.bodies + self.series

    def spice(self, name, a, b, bulk):
        return [f"x{name}{index + 1} {a} {b} {bulk} rppd w={self.width:g}u l={self.length:g}u b=0"
                for index in range(self.bodies)]


def rppd_ohms(width, length, sheet=design.RPPD_SHEET_OHM):
    """the kit model's resistance of one straight body at the typical corner, w and l in um"""
    return sheet * length / (width + RPPD_WIDTH_GROWTH_UM) + 2 * RPPD_HEAD_OHM_UM / width


def _length_for(ohms, width, sheet=design.RPPD_SHEET_OHM):
    return (ohms - 2 * RPPD_HEAD_OHM_UM / width) * (width + RPPD_WIDTH_GROWTH_UM) / sheet


def body_length_um(ohms, width):
    """the length of one straight body of that width, heads included, on the kit's 5 nm grid"""
    return round(_length_for(ohms, width) / draw.GRID_UM) * draw.GRID_UM


def body(name, a, b, ohms, width):
    return f"x{name} {a} {b} gnd rppd w={width:g}u l={body_length_um(ohms, width):g}u b=0"


def _width_for(ohms, length, sheet=design.RPPD_SHEET_OHM):
    # ohms w (w + g) = sheet l w + 2 head (w + g), a quadratic in w
    growth, head = RPPD_WIDTH_GROWTH_UM, RPPD_HEAD_OHM_UM
    b = ohms * growth - sheet * length - 2 * head
    c = -2 * head * growth
    return (-b + math.sqrt(b * b - 4 * ohms * c)) / (2 * ohms)


def _grid(value, step=0.01):
    return round(round(value / step) * step, 6)


def resistor_plan(ohms, series=0.0):
    """the fewest bodies of at most WIDEST_BODY_UM that give the resistance less series ohms at
    BODY_LENGTH_UM, and longer bodies of the narrowest width for high values"""
    if isinstance(ohms, bool) or not isinstance(ohms, numbers.Real) or not math.isfinite(ohms) or ohms <= 0:
        raise LayoutError(f"resistance {ohms!r} ohm must be a positive number")
    ohms = float(ohms)
    series = inputs.number("series resistance", series, "ohm", LayoutError)
    if ohms <= series:
        raise LayoutError(f"resistance {ohms:g} ohm is not above the {series:.2f} ohm of its via stacks")
    least_length = stack.rule("Rppd_e")
    for bodies in range(1, MOST_BODIES + 1):
        target = (ohms - series) * bodies
        width = _grid(_width_for(target, BODY_LENGTH_UM))
        if width > WIDEST_BODY_UM:
            if bodies < MOST_BODIES:
                continue
            width = WIDEST_BODY_UM
        width = max(width, NARROWEST_BODY_UM)
        length = _grid(_length_for(target, width), draw.GRID_UM)
        if length < least_length - 1e-9:
            lowest = rppd_ohms(WIDEST_BODY_UM, least_length) / MOST_BODIES + series
            raise LayoutError(f"resistance {ohms:g} ohm is below the {lowest:.2f} ohm of {MOST_BODIES} rppd bodies "
                              f"{WIDEST_BODY_UM:g} um wide at the kit's least length of {least_length:g} um (Rppd.e)")
        if length > LONGEST_BODY_UM + 1e-9:
            highest = rppd_ohms(NARROWEST_BODY_UM, LONGEST_BODY_UM) + series
            raise LayoutError(f"resistance {ohms:g} ohm is above the {highest:.0f} ohm of one straight rppd body "
                              f"{NARROWEST_BODY_UM:g} um wide and {LONGEST_BODY_UM:g} um long")
        return Resistor(ohms, bodies, width, length, series)
    raise AssertionError("unreachable")


# via stacks

# enough vias that a stack adds about 1.5 ohm to an RF pin, against 14 ohm for 2 x 2
RF_STACK = dict(vn_columns=6, vn_rows=6, vt1_columns=3, vt1_rows=3, vt2_columns=2, vt2_rows=2)


def stack_height_um(bottom, top):
    """from the top of the bottom metal to the bottom of the top metal, from the ITF"""
    lower = stack.conductor(bottom)
    return stack.conductor(top).bottom_um - (lower.bottom_um + lower.thickness_um)


def bar_inductance(length_um, side_um):
    """partial self-inductance in H of a straight bar of square section, Ruehli, Inductance
    calculations in a complex integrated circuit environment (1972), equation 15"""
    if not length_um > 0 or not side_um > 0:
        raise ValueError(f"bar of {length_um!r} by {side_um!r} um has no inductance")
    perimeter = 2 * side_um
    return MU0 * length_um * 1e-6 / (2 * math.pi) * (
        math.log(2 * length_um / perimeter) + 0.5 + 0.2235 * perimeter / length_um)


@dataclass(frozen=True)
class Stack:
    """a via stack PCell as drawn: half sizes in um of its pads, and its series R and L"""
    bottom: str
    top: str
    pad: float
    top_metal1: float
    foot: tuple
    resistance: float
    inductance: float


def rf_stack(layout, bottom, top="TopMetal2"):
    """the RF stack and what it measures; its resistance adds the ITF's ohms per via over the vias
    drawn at each level, and its inductance is that of a bar as wide as its TopVia2 array"""
    cell = devices.pcell(layout, "via_stack", b_layer=bottom, t_layer=top, **RF_STACK)
    dbu = layout.dbu

    def half(name):
        shapes = draw.shapes_of(cell, f"{name}.drawing")
        if shapes.is_empty():
            raise stack.KitError(f"via_stack from {bottom} to {top} drew no {name}")
        box = shapes.bbox().to_dtype(dbu)
        return box.width() / 2, box.height() / 2

    resistance = 0.0
    for via in stack.vias():
        if f"{via.name}.drawing" not in stack.layers():
            continue
        count = draw.shapes_of(cell, f"{via.name}.drawing").count()
        if count:
            resistance += via.ohms / count
    side = 2 * half("TopVia2")[0]
    return cell, Stack(bottom, top, half(top)[0], half("TopMetal1")[0], half(bottom), resistance,
                       bar_inductance(stack_height_um(bottom, top), side))


def plate_capacitance(area_um2, lower="Metal1", upper="Metal5"):
    """parallel-plate capacitance in F between two metals through the ITF's dielectrics"""
    floor = stack.conductor(lower)
    start, end = floor.bottom_um + floor.thickness_um, stack.conductor(upper).bottom_um
    layers = []
    for item in stack.metal_stack():
        if isinstance(item, stack.Dielectric):
            overlap = min(item.bottom_um + item.thickness_um, end) - max(item.bottom_um, start)
            if overlap > 1e-9:
                layers.append((overlap, item.permittivity))
    separation = sum(thickness for thickness, _ in layers)
    permittivity = separation / sum(thickness / value for thickness, value in layers)
    return EPSILON0 * permittivity * area_um2 * 1e-6 / separation


# drawing

def _positions(low, high):
    """stack centres STACK_PITCH_UM apart about the middle of a bar from low to high, one for each pitch
    of its length; the pitch keeps TV2.b between the stacks' TopVia2 arrays"""
    count = max(1, round((high - low) / STACK_PITCH_UM))
    middle = (low + high) / 2
    return [draw.snap(middle + (index - (count - 1) / 2) * STACK_PITCH_UM) for index in range(count)]


def _stacks(cell, via, points):
    for x, y in points:
        draw.instance(cell, via, x, y)


def _pad(cell, text, shape, first, last):
    """the stacks' pads from the first centre to the last joined on TopMetal1 and TopMetal2, with the pin"""
    half = shape.pad
    box = db.DBox(first[0] - half, first[1] - half, last[0] + half, last[1] + half)
    inset = half - shape.top_metal1
    draw.box(cell, "TopMetal1.drawing", box.left + inset, box.bottom + inset, box.right - inset, box.top - inset)
    draw.pin(cell, "TopMetal2", text, box.left, box.bottom, box.right, box.top)
    return box


def _tie(cell, x0, y0, x1, y1):
    """a substrate tie on Activ with contacts under Metal1"""
    draw.box(cell, "Activ.drawing", x0, y0, x1, y1)
    draw.box(cell, "pSD.drawing", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    draw.box(cell, "Metal1.drawing", x0, y0, x1, y1)
    draw.via_row(cell, "Cont.drawing", stack.rule("Cnt_a"), stack.rule("Cnt_b"), x0, y0, x1, y1,
                 stack.rule("Cnt_c"), stack.rule("Cnt_c"))


@dataclass(frozen=True)
class Lumped(Primitive):
    """a device cell: its schematic for LVS beside the model in spice, the box in um that a ground
    plane around it must leave clear, and the foot of its Metal1 ground, where a strap from below
    can join it"""
    schematic: str = ""
    clear: db.DBox = None
    foot: db.DBox = None


# the kit's rppd draws its Metal1 heads from 0.07 to 0.43 um beyond each end of the body
HEAD_UM = (0.07, 0.43)


def rppd_termination(layout, ohms, grounded=True, span=None, name=None):
    """rppd bodies along y between TopMetal2 bars a (south) and b (north), b being gnd when grounded;
    span is the distance in um between the bars' centres, and the bodies take the stacks' resistance
    out of their own"""
    draw.check_layout(layout, LayoutError)
    inputs.flag("grounded", grounded, LayoutError)
    if span is not None:
        span = inputs.number("span", span, "um", LayoutError)
        _on_grid("span", span)
    via, shape = rf_stack(layout, "Metal1")
    count, plan = 1, None
    for _ in range(3):
        plan = resistor_plan(ohms, 2 * shape.resistance / count)
        right = (plan.bodies - 1) * (plan.width + BODY_GAP_UM) + plan.width
        if len(_positions(0.0, right)) == count:
            break
        count = len(_positions(0.0, right))
    least_offset = (stack.rule("TM2_b") + 2 * shape.pad - plan.length) / 2
    least_offset = draw.snap(max(least_offset, HEAD_UM[1] + shape.foot[1]), up=True)
    least = plan.length + 2 * least_offset
    span = least if span is None else span
    offset = draw.snap((span - plan.length) / 2)
    if abs(offset - (span - plan.length) / 2) > 1e-6:
        raise LayoutError(f"span {span:g} um would put the bars half a grid step off around a {plan.length:g} um "
                          f"body; the span must exceed the body by an even number of {draw.GRID_UM} um steps")
    if offset < least_offset - 1e-9:
        raise LayoutError(f"span {span} um leaves the pads of a {plan.length} um body closer than TM2.b allows; "
                          f"the least is {least:g} um")
    reach = offset - HEAD_UM[1] - shape.foot[1]
    if reach > REACH_UM + 1e-9:
        raise LayoutError(f"span {span} um puts {reach:.2f} um of Metal1 between a head and its via stack, over "
                          f"the {REACH_UM:g} um that extraction may hold without inductance")
    kind = "rterm" if grounded else "riso"
    name = _name(kind, r=ohms) if name is None else name
    _check_name(name, layout)
    cell = layout.create_cell(name)

    # bodies side by side along x, each from y = 0 to its length
    pitch = plan.width + BODY_GAP_UM
    body = devices.pcell(layout, "rppd", w=devices.um(plan.width), l=devices.um(plan.length), b=0)
    for index in range(plan.bodies):
        draw.instance(cell, body, index * pitch, 0)

    # heads joined on Metal1 down and up to the stacks
    pads = {}
    centres = _positions(0.0, right)
    far = "gnd" if grounded else "b"
    half_x, half_y = shape.foot
    for text, y, inner in (("a", -offset, -HEAD_UM[0]), (far, plan.length + offset, plan.length + HEAD_UM[0])):
        _stacks(cell, via, [(x, y) for x in centres])
        draw.box(cell, "Metal1.drawing", min(0.02, centres[0] - half_x), min(inner, y - half_y),
                 max(right - 0.02, centres[-1] + half_x), max(inner, y + half_y))
        pads[text] = _pad(cell, text, shape, (centres[0], y), (centres[-1], y))

    # substrate tie west of the bodies
    bottom, top = -offset - half_y, plan.length + offset + half_y
    tie_right = min(-1.5, centres[0] - half_x - 1.0)
    _tie(cell, tie_right - TIE_UM, bottom, tie_right, top)
    ports = [Port("a", pads["a"].center().x, pads["a"].center().y, 270, pads["a"].height())]
    if grounded:
        draw.box(cell, "Metal1.drawing", tie_right - TIE_UM, plan.length + HEAD_UM[0], 0.02,
                 plan.length + offset - half_y + 0.3)
        ports.append(Port("gnd", pads["gnd"].center().x, pads["gnd"].center().y, 90, pads["gnd"].height()))
    else:
        # ground pad clear of a and b by TM2.b in x alone
        x = draw.snap(min(pads["a"].left, pads["b"].left) - stack.rule("TM2_b") - shape.pad - 2.0)
        middle = draw.snap(plan.length / 2)
        draw.box(cell, "Metal1.drawing", x - half_x, middle - half_y, tie_right, middle + half_y)
        _stacks(cell, via, [(x, middle)])
        pads["gnd"] = _pad(cell, "gnd", shape, (x, middle), (x, middle))
        ports += [Port("b", pads["b"].center().x, pads["b"].center().y, 90, pads["b"].height()),
                  Port("gnd", x, middle, 180, pads["gnd"].height())]

    clear = db.DBox(min(-0.2, centres[0] - half_x), bottom, max(right + 0.2, centres[-1] + half_x), top).enlarged(0.6, 0.6)
    tie = db.DBox(tie_right - TIE_UM, bottom, tie_right, bottom + TIE_UM)
    pins = ["a", "gnd"] if grounded else ["a", "b", "gnd"]
    schematic = "\n".join([f".subckt {name} {' '.join(pins)}", *plan.spice("r", "a", far, "gnd"), ".ends", ""])
    model = "\n".join([
        f".subckt {name}_model {' '.join(pins)}",
        f"* {plan.bodies} rppd of w {plan.width:g} um and l {plan.length:g} um; {plan.drawn_ohms:.3f} ohm with the "
        f"stacks, by the kit's formula and the ITF's via resistance; stacks as bars",
        f"rstack_a a ma {shape.resistance / count:.4e}",
        f"lstack_a ma ha {shape.inductance / count:.4e}",
        f"rstack_b {far} mb {shape.resistance / count:.4e}",
        f"lstack_b mb hb {shape.inductance / count:.4e}",
        *plan.spice("r", "ha", "hb", "gnd"),
        ".ends",
        "",
    ])
    return Lumped(cell, tuple(ports), model, schematic=schematic, clear=clear, foot=tie)


def mim_capacitance(side_um):
    """the kit's cap_cmim of a square unit: area and perimeter terms of its cmim_core model"""
    return 1.5e-3 * side_um ** 2 * 1e-12 + 40e-18 * 4 * side_um


def cmim_array(layout, rows, columns, unit, name=None):
    """rows by columns square cap_cmim units of side unit um; the top plates (a) joined on TopMetal1
    and reached from the west, the bottom plates (b) joined on Metal5 and reached from the east"""
    draw.check_layout(layout, LayoutError)
    for label, count in (("rows", rows), ("columns", columns)):
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
            raise LayoutError(f"{label} {count!r} must be a whole number of at least 1")
    rows, columns = int(rows), int(columns)
    least = stack.rule("Mim_a")
    unit = inputs.number("unit", unit, "um", LayoutError)
    if not least - 1e-9 <= unit <= MIM_LARGEST_UM + 1e-9:
        raise LayoutError(f"unit {unit} um is outside the kit's cap_cmim sides of {least} (Mim.a) to "
                          f"{MIM_LARGEST_UM:g} um")
    if abs(unit / draw.GRID_UM - round(unit / draw.GRID_UM)) > 1e-6:
        raise LayoutError(f"unit {unit} um is off the {draw.GRID_UM} um grid")
    pitch = unit + MIM_GAP_UM
    width = columns * pitch - MIM_GAP_UM
    height = rows * pitch - MIM_GAP_UM
    name = _name("cmim", r=rows, c=columns, u=unit) if name is None else name
    _check_name(name, layout)

    # plate outline: west pads, array, east pads, ground pad below
    top_via, top_shape = rf_stack(layout, "TopMetal1")
    bottom_via, bottom_shape = rf_stack(layout, "Metal5")
    ground_via, ground_shape = rf_stack(layout, "Metal1")
    enclosure = stack.rule("Mim_c")
    spacing = stack.rule("TM1_b")
    west = -2 * top_shape.pad - 0.02
    west_x = west + top_shape.pad
    east_x = draw.snap(width + 0.02 + spacing + 0.05 + bottom_shape.top_metal1, up=True)
    ground_y = -draw.snap(0.02 + spacing + 0.05 + ground_shape.top_metal1, up=True)
    plate = db.DBox(west - 1.0, ground_y - ground_shape.pad - 1.5, east_x + bottom_shape.pad + 1.0,
                    height + enclosure + 1.0)
    if max(plate.width(), plate.height()) > PLATE_UM + 1e-9:
        raise LayoutError(f"a {rows} x {columns} array of {unit} um units needs a ground plate of "
                          f"{plate.width():.1f} x {plate.height():.1f} um, over the {PLATE_UM:g} um that stays "
                          f"clear of Slt.c without slits")
    cell = layout.create_cell(name)

    mim = devices.pcell(layout, "cmim", w=devices.um(unit), l=devices.um(unit))
    for row in range(rows):
        for column in range(columns):
            draw.instance(cell, mim, column * pitch, row * pitch)

    # top plates and the west pads
    draw.box(cell, "TopMetal1.drawing", west, -0.02, width + 0.02, height + 0.02)
    centres = _positions(0.0, height)
    _stacks(cell, top_via, [(west_x, y) for y in centres])
    pads = {"a": _pad(cell, "a", top_shape, (west_x, centres[0]), (west_x, centres[-1]))}

    # bottom plates and the east pads
    draw.box(cell, "Metal5.drawing", -enclosure, -enclosure, east_x + bottom_shape.foot[0], height + enclosure)
    _stacks(cell, bottom_via, [(east_x, y) for y in centres])
    pads["b"] = _pad(cell, "b", bottom_shape, (east_x, centres[0]), (east_x, centres[-1]))

    # ground plate with its tie and pad below the array
    draw.box(cell, "Metal1.drawing", plate.left, plate.bottom, plate.right, plate.top)
    _tie(cell, plate.left + 0.3, plate.bottom + 0.3, plate.right - 0.3, plate.bottom + 0.3 + TIE_UM)
    ground_x = draw.snap(width / 2)
    _stacks(cell, ground_via, [(ground_x, ground_y)])
    pads["gnd"] = _pad(cell, "gnd", ground_shape, (ground_x, ground_y), (ground_x, ground_y))

    count = rows * columns
    units = [f"xc{index + 1} a b cap_cmim w={unit:g}u l={unit:g}u" for index in range(count)]
    schematic = "\n".join([f".subckt {name} a b gnd", *units, ".ends", ""])
    bottom_area = (width + 2 * enclosure) * (height + 2 * enclosure)
    model = "\n".join([
        f".subckt {name}_model a b gnd",
        f"* {count} cap_cmim of {unit:g} um, {count * mim_capacitance(unit) * 1e15:.2f} fF by the kit's formula; "
        f"via stacks as bars, the bottom plate over Metal1 as a parallel plate",
        f"rstack_a a ma {top_shape.resistance / len(centres):.4e}",
        f"lstack_a ma ta {top_shape.inductance / len(centres):.4e}",
        f"rstack_b b mb {bottom_shape.resistance / len(centres):.4e}",
        f"lstack_b mb tb {bottom_shape.inductance / len(centres):.4e}",
        f"cplate tb gnd {plate_capacitance(bottom_area):.4e}",
        *[f"xc{index + 1} ta tb cap_cmim w={unit:g}u l={unit:g}u" for index in range(count)],
        ".ends",
        "",
    ])
    ports = (Port("a", west_x, pads["a"].center().y, 180, pads["a"].width()),
             Port("b", east_x, pads["b"].center().y, 0, pads["b"].width()),
             Port("gnd", ground_x, ground_y, 270, pads["gnd"].width()))
    foot = db.DBox(plate.left, plate.bottom, plate.right, plate.bottom + TIE_UM)
    return Lumped(cell, ports, model, schematic=schematic, clear=plate, foot=foot)
