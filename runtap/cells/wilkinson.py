import cmath
import math
import numbers
from dataclasses import dataclass, replace

import klayout.db as db
import numpy as np
from scipy.optimize import brentq

from runtap.cells import lines, passives
from runtap.checks import tracer
from runtap.kit import draw, inputs, stack
from runtap.models import line_model, spice
from runtap.cells.lines import LayoutError, Port

ISOLATION_OHM_PER_PORT = 2.0
# edge gap between the arms' ends, where the isolation resistor sits
GAP_UM = 6.0
# the isolation resistor's pads lie this far inside each arm's end
PAD_INSET_UM = 2.4
SPAN_UM = GAP_UM + 2 * PAD_INSET_UM
# the arms fold three widths apart over a ground of two substrate heights beyond them, narrower than the
# delay line's rules. The phase that this costs is not common to the taps, because the W-amps' output
# impedances differ, so the weights are solved with the drawn arms.
ARM_SPACING_WIDTHS = 3
GROUND_HEIGHTS = 2


def line_width_um(impedance, frequency):
    """the line model's width for an impedance, on an even number of grid steps"""
    try:
        width = line_model.width_for(impedance, frequency) / stack.MICRON
    except ValueError:
        raise LayoutError(f"the line model has no width for {impedance:.1f} ohm at {frequency / 1e9:g} GHz") from None
    return round(width / (2 * draw.GRID_UM)) * 2 * draw.GRID_UM


@dataclass(frozen=True)
class Plan:
    """a Wilkinson divider with port 1 facing west at the origin and ports 2 (north) and 3 (south) facing
    east; each arm rises from the junction, runs east and comes back to the resistor, and all lengths
    are in um along the centreline"""
    impedance: float
    frequency: float
    width: float
    arm_width: float
    height: float
    depth: float
    feed: float
    lead: float

    @property
    def junction(self):
        return self.feed + self.arm_width / 2

    @property
    def end(self):
        return (GAP_UM + self.arm_width) / 2

    @property
    def east(self):
        return self.junction + self.depth

    def arm(self, sign):
        """the upper (sign 1) or lower (sign -1) arm's centreline from the junction to its port"""
        points = [(self.junction, 0.0), (self.junction, self.height), (self.east, self.height),
                  (self.east, self.end), (self.east + self.arm_width / 2 + self.lead, self.end)]
        return [(x, sign * y) for x, y in points]

    def traces(self):
        """the feed, the upper arm and the lower arm"""
        return [tracer.Trace(((0.0, 0.0), (self.feed, 0.0)), self.width),
                tracer.Trace(tuple(self.arm(1)), self.arm_width),
                tracer.Trace(tuple(self.arm(-1)), self.arm_width)]


def arm_pieces(arm, feed_width, tee):
    """an arm's straights in um between the tee's reference plane, the bends' planes and the port"""
    pieces = arm.straights()
    if len(pieces) != 4:
        raise LayoutError(f"an arm of {len(pieces)} straights, where the divider's model takes 4")
    pieces[0] += tee.lengths[0] / stack.MICRON - feed_width / 2
    return pieces


def _arm_abcd(plan, frequency, height=None):
    """the arm from the junction to the resistor's node, with the last bend's first inductor"""
    if height is not None:
        plan = replace(plan, height=height)
    section = line_model.cross_section()
    w = plan.arm_width * stack.MICRON
    model = line_model.line(w, frequency, section)
    corner = line_model.bend(w, section)
    tee = line_model.tee(w, w, plan.width * stack.MICRON, frequency, section)
    pieces = arm_pieces(plan.traces()[1], plan.width, tee)
    result = model.abcd(pieces[0] * stack.MICRON)
    for piece in pieces[1:3]:
        result = result @ corner.abcd(frequency) @ model.abcd(piece * stack.MICRON)
    omega = 2 * math.pi * frequency
    return result @ np.array([[1, 1j * omega * corner.inductance], [0, 1]])


def _phase(abcd, reference):
    return cmath.phase(line_model.scattering(abcd, reference)["s21"])


def wilkinson_plan(impedance=50.0, frequency=140e9):
    for label, value in (("impedance", impedance), ("frequency", frequency)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                or value <= 0:
            raise LayoutError(f"{label} {value!r} must be a positive number")
    impedance, frequency = float(impedance), float(frequency)

    # the divider's model is written as ladders, which hold only where they were fitted
    low, high = line_model.FIT_BAND_HZ
    if not low <= frequency <= high:
        raise LayoutError(f"frequency {frequency / 1e9:g} GHz is outside the {low / 1e9:g} to {high / 1e9:g} GHz "
                          f"over which the line model's ladders are fitted")
    arm_impedance = math.sqrt(2) * impedance
    arm_width = line_width_um(arm_impedance, frequency)
    least = stack.rule("TM2_a")
    if arm_width < least:
        raise LayoutError(f"the arms of {arm_impedance:.1f} ohm would be {arm_width:.2f} um wide, below "
                          f"TopMetal2's minimum of {least:g} um (TM2.a)")
    width = line_width_um(impedance, frequency)
    lines._check_width(width)
    lines._check_width(arm_width)
    depth = draw.snap((ARM_SPACING_WIDTHS + 1) * arm_width)
    plan = Plan(impedance, frequency, width, arm_width, 0.0, depth, width, arm_width)

    # height for a quarter wave from the junction to the resistor
    reference = arm_impedance
    lowest = plan.end + arm_width + 0.01
    wavelength = line_model.guided_wavelength(arm_width * stack.MICRON, frequency) / stack.MICRON
    # three eighths of a wave keeps the phase clear of its wrap at -180 degrees
    highest = (0.375 * wavelength - depth) / 2 + plan.end + arm_width
    target = -math.pi / 2

    def error(height):
        return _phase(_arm_abcd(plan, frequency, height), reference) - target

    if error(lowest) < 0:
        raise LayoutError(f"at {frequency / 1e9:g} GHz a quarter wave of {arm_width} um line is shorter than "
                          f"the arm's bends and its {depth:g} um run")
    height = draw.snap(brentq(error, lowest, highest, xtol=1e-4))
    return replace(plan, height=height)


def wilkinson_spice(name, plan, isolation, traces):
    """the read feed and arms as ladders and bends, the tee's shunt capacitance at the junction, and the
    isolation resistor's model between the arms' last bends"""
    inputs.name("subcircuit name", name, LayoutError)
    section = line_model.cross_section()
    feed, upper, lower = traces
    tee = line_model.tee(upper.width * stack.MICRON, lower.width * stack.MICRON, feed.width * stack.MICRON,
                         plan.frequency, section)
    omega = 2 * math.pi * plan.frequency
    blocks = [line_model.subcircuit(f"{name}_feed", feed.width * stack.MICRON,
                                    (feed.length + tee.lengths[2] / stack.MICRON) * stack.MICRON, section)]
    body = [f".subckt {name}_model p1 p2 p3 g",
            f"* {line_model.NO_SOLVER}",
            f"* the tee's turns ratios of {tee.ratios[0]:.4f} are taken as 1 and its susceptance as a "
            f"capacitance at {plan.frequency / 1e9:g} GHz",
            f"xfeed p1 j g {name}_feed",
            f"cjunction j g {tee.susceptance / omega:.6e}"]
    ends = {}
    for side, port, arm in (("u", "p2", upper), ("l", "p3", lower)):
        width = arm.width * stack.MICRON
        corner = line_model.bend(width, section)
        for index, piece in enumerate(arm_pieces(arm, feed.width, tee)):
            blocks.append(line_model.subcircuit(f"{name}_{side}{index}", width, piece * stack.MICRON, section))
        body.append(f"x{side}0 j {side}1 g {name}_{side}0")
        for index in (1, 2):
            bend, _ = lines.bend_spice(f"{side}bend{index}", f"{side}{2 * index - 1}", f"{side}{2 * index}", corner)
            body += bend
            body.append(f"x{side}{index} {side}{2 * index} {side}{2 * index + 1} g {name}_{side}{index}")
        bend, middle = lines.bend_spice(f"{side}bend3", f"{side}5", f"{side}6", corner)
        body += bend
        body.append(f"x{side}3 {side}6 {port} g {name}_{side}3")
        ends[side] = middle
    blocks.append(isolation.spice)
    body += [f"xisolation {ends['l']} {ends['u']} g {spice.subcircuit_name(isolation.spice)}", ".ends", ""]
    return "\n".join(blocks + body)


def wilkinson(layout, impedance=50.0, frequency=140e9, name=None):
    """two quarter-wave arms of sqrt(2) Z0 on TopMetal2 over a Metal1 ground, joined at port 1 by a tee
    and at ports 2 and 3 by an rppd of 2 Z0"""
    draw.check_layout(layout, LayoutError)
    plan = wilkinson_plan(impedance, frequency)
    name = f"wilkinson_z{plan.impedance:g}_f{plan.frequency / 1e9:g}".replace(".", "p") if name is None else name
    lines._check_name(name, layout)
    isolation = passives.rppd_termination(layout, ISOLATION_OHM_PER_PORT * impedance, grounded=False,
                                          span=SPAN_UM, name=f"{name}_riso")
    cell = layout.create_cell(name)

    # feed, then both arms from the junction
    shapes = lines._path(cell, [(0.0, 0.0), (plan.feed, 0.0)], plan.width)
    for sign in (1, -1):
        shapes += lines._path(cell, plan.arm(sign), plan.arm_width)

    # isolation resistor centred between the arms' ends
    a, b = isolation.port("a"), isolation.port("b")
    offset = db.DVector(plan.east - a.x, -(a.y + b.y) / 2)
    draw.instance(cell, isolation.cell, offset.x, offset.y)
    clear = isolation.clear.moved(offset)

    # ground beyond the outer arms
    box = shapes.bbox().to_dtype(layout.dbu)
    margin = lines.margin(plan.arm_width, GROUND_HEIGHTS)
    region = db.Region(db.DBox(box.left, box.bottom - margin, box.right, box.top + margin).to_itype(layout.dbu))
    between = draw.snap((plan.depth - plan.arm_width - stack.rule("Slt_a")) / 2 - 0.1)
    clearance = max(0.0, min(draw.snap((lines.SOLID_UM - max(plan.width, plan.arm_width)) / 2), between))
    lines._ground(cell, region, ("bottom", "top"), shapes.merged(), clearance, clear,
                  isolation.cell.dbbox().moved(offset))

    port_x = plan.arm(1)[-1][0]
    ports = (Port("p1", 0.0, 0.0, 180, plan.width),
             Port("p2", port_x, plan.end, 0, plan.arm_width),
             Port("p3", port_x, -plan.end, 0, plan.arm_width))
    traces = lines.read_back(cell, plan.traces(), ports)
    schematic = "\n".join([isolation.schematic.rstrip(), f".subckt {name} p1 p2 p3 gnd",
                           f"xisolation p3 p2 gnd {isolation.cell.name}", ".ends", ""])
    ground = region.bbox().to_dtype(layout.dbu)
    foot = db.DBox(ground.left, ground.bottom, ground.right, ground.bottom + passives.TIE_UM)
    return passives.Lumped(cell, ports, wilkinson_spice(name, plan, isolation, traces), traces,
                          schematic=schematic, foot=foot)


# the ideal divider with lossy arms, by nodal analysis

def ideal(impedance, arm_propagation, centre_propagation):
    """S of a Wilkinson divider of ideal sqrt(2) Z0 arms a quarter wave long at the centre frequency,
    with the arm's propagation constant at the frequency (1/m) and 2 Z0 between ports 2 and 3"""
    arm = math.sqrt(2) * impedance
    length = (math.pi / 2) / centre_propagation.imag
    gl = arm_propagation * length
    own, across = 1 / (arm * cmath.tanh(gl)), -1 / (arm * cmath.sinh(gl))
    conductance = 1 / (ISOLATION_OHM_PER_PORT * impedance)
    admittance = np.array([
        [2 * own, across, across],
        [across, own + conductance, -conductance],
        [across, -conductance, own + conductance]], dtype=complex)
    identity = np.eye(3)
    return (identity - impedance * admittance) @ np.linalg.inv(identity + impedance * admittance)
