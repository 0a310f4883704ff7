import math
from dataclasses import dataclass

from runtap.kit import draw, inputs, stack

MU0 = 4e-7 * math.pi
# a rectangle's geometric mean distance from itself, over its width plus thickness (Grover, Inductance
# Calculations, rectangular cross-sections)
RECTANGLE_DISTANCE = 0.2235
# size, space in arrays and enclosure rules of each via layer, lower metal first
VIA_RULES = {"Via1": ("Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"), "Via2": ("Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
             "Via3": ("Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"), "Via4": ("Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
             "TopVia1": ("TV1_a", "TV1_b", "TV1_c", "TV1_d"), "TopVia2": ("TV2_a", "TV2_b", "TV2_c", "TV2_d")}
LONGEST_M = 1e-3
GRID_M = draw.GRID_UM * stack.MICRON


class ParasiticError(ValueError):
    pass


def _length(value, name):
    value = inputs.number(name, value, "m", ParasiticError)
    if not GRID_M * (1 - 1e-9) <= value <= LONGEST_M:
        raise ParasiticError(f"{name} = {value:g} m: a length in m, of at least one grid step ({GRID_M:g}) "
                             f"and at most {LONGEST_M:g}")
    return value


def bar_inductance(length, width, thickness):
    """partial self-inductance in H of a straight rectangular bar (lengths in m): the mutual inductance
    of two filaments of the bar's length at the cross-section's mean distance from itself"""
    length = _length(length, "length")
    distance = RECTANGLE_DISTANCE * (_length(width, "width") + _length(thickness, "thickness"))
    ratio = length / distance
    return MU0 * length / (2 * math.pi) * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


@dataclass(frozen=True)
class Branch:
    """a series resistance and inductance"""
    ohms: float
    henries: float

    def __add__(self, other):
        return Branch(self.ohms + other.ohms, self.henries + other.henries)

    def spice(self, name, a, b):
        return [f"r{name} {a} {name}_inner {self.ohms:.6g}", f"l{name} {name}_inner {b} {self.henries:.6g}"]


def via_count(name, side_um):
    """vias of one layer in a square array under a square pad of that side, by the kit's rules"""
    if name not in VIA_RULES:
        raise ParasiticError(f"via layer {name!r} is not one of {', '.join(VIA_RULES)}")
    side_um = inputs.number("side_um", side_um, "um", ParasiticError)
    size, space, lower, upper = (stack.rule(rule) for rule in VIA_RULES[name])
    across = math.floor((side_um - 2 * max(lower, upper) + space) / (size + space) + 1e-9)
    if across < 1:
        raise ParasiticError(f"a {side_um:g} um pad holds no {name}")
    return across * across


def _via(name):
    for via in stack.vias():
        if via.name == name:
            return via
    raise ParasiticError(f"via layer {name!r} is not in the ITF")


def _top(name):
    metal = stack.conductor(name)
    return metal.bottom_um + metal.thickness_um


def via_stack(side_um, lower="Metal1", upper="TopMetal2"):
    """a square via stack of that side from the top of lower to the bottom of upper: the vias in
    parallel on each layer, and the stack's height as one bar of its footprint"""
    side_um = inputs.number("side_um", side_um, "um", ParasiticError)
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    if lower not in order or upper not in order or order.index(lower) >= order.index(upper):
        raise ParasiticError(f"no stack from {lower!r} up to {upper!r}")
    ohms = 0.0
    for via in stack.vias():
        if via.lower in order and via.upper in order and \
                order.index(lower) <= order.index(via.lower) < order.index(upper):
            ohms += via.ohms / via_count(via.name, side_um)
    height_um = stack.conductor(upper).bottom_um - _top(lower)
    side = side_um * 1e-6
    return Branch(ohms, bar_inductance(height_um * 1e-6, side, side))


def run(length_um, width_um, metal):
    """a lateral run of one metal"""
    conductor = stack.conductor(metal)
    length = _length(inputs.number("length_um", length_um, "um", ParasiticError) * 1e-6, "length")
    width = _length(inputs.number("width_um", width_um, "um", ParasiticError) * 1e-6, "width")
    return Branch(conductor.sheet_ohm * length / width,
                  bar_inductance(length, width, conductor.thickness_um * 1e-6))


def mim_lead(side_um, feed_um):
    """series lead of a cap_cmim of that side bypassing a TopMetal2 node to the Metal1 ground: the rise
    from TopMetal2 to the top plate as a bar of the feed's width, and the via field under the Metal5
    bottom plate down to Metal1 as a bar of the plate's side"""
    side_um = inputs.number("side_um", side_um, "um", ParasiticError)
    least = stack.rule("Mim_a")
    if side_um < least - 1e-9:
        raise ParasiticError(f"MIM side {side_um:g} um is under the kit's least of {least:g} um (Mim.a)")
    feed_um = min(inputs.number("feed_um", feed_um, "um", ParasiticError), side_um)
    plate = _top("Metal5")
    rise = (stack.conductor("TopMetal2").bottom_um - plate) * 1e-6
    drop = (stack.conductor("Metal5").bottom_um - _top("Metal1")) * 1e-6
    ohms = sum(_via(name).ohms / via_count(name, side_um) for name in ("Via1", "Via2", "Via3", "Via4"))
    ohms += _via("TopVia2").ohms / via_count("TopVia2", max(feed_um, 2.0))
    return Branch(ohms, bar_inductance(rise, feed_um * 1e-6, feed_um * 1e-6)
                  + bar_inductance(drop, side_um * 1e-6, side_um * 1e-6))


def resonance_hz(farads, branch):
    farads = inputs.number("capacitance", farads, "F", ParasiticError)
    if farads <= 0:
        raise ParasiticError(f"capacitance {farads:g} F must be positive")
    if not isinstance(branch, Branch):
        raise ParasiticError(f"branch {branch!r} is not a Branch")
    henries = inputs.number("inductance", branch.henries, "H", ParasiticError)
    if henries <= 0:
        raise ParasiticError(f"inductance {henries:g} H must be positive")
    return 1 / (2 * math.pi * math.sqrt(farads * henries))
