import threading
from functools import lru_cache

from scipy.optimize import brentq

from runtap.cells import passives, shared, tap_row
from runtap.kit import inputs
from runtap.models import line_model, parasitics

LEAST_MIM_UM = 1.14
MOST_MIM_UM = 1000.0
MOST_BRANCHES = 64


class PlanError(ValueError):
    pass


# the kit's PCells are drawn one at a time, since the benches write netlists from several threads
DRAWING = threading.Lock()


@lru_cache(maxsize=None)
def _pitch_um():
    return round(tap_row.Geometry.measure(1).pitch, 3)


def unit_pitch_um():
    """units side by side in their rings, as the tap row draws them"""
    with DRAWING:
        return _pitch_um()


def _capacitance(farads):
    farads = inputs.number("capacitance", farads, "F", PlanError)
    if farads <= 0:
        raise PlanError(f"capacitance {farads:g} F must be positive")
    return farads


def mim_side_um(farads):
    """side of a square cap_cmim of that capacitance, by the kit's area and perimeter terms, and at
    least the kit's least"""
    farads = _capacitance(farads)
    if farads <= passives.mim_capacitance(LEAST_MIM_UM):
        return LEAST_MIM_UM
    if farads > passives.mim_capacitance(MOST_MIM_UM):
        raise PlanError(f"capacitance {farads * 1e12:g} pF needs a MIM side over {MOST_MIM_UM:g} um")
    return round(brentq(lambda side: passives.mim_capacitance(side) - farads, LEAST_MIM_UM, MOST_MIM_UM), 2)


def mim(name, top, bottom, farads):
    side = mim_side_um(farads)
    return f"x{name} {top} {bottom} cap_cmim w={side:g}u l={side:g}u"


def terminal_branch(plan):
    """base or collector: the via stack and the longest lateral run to its foot"""
    return (parasitics.via_stack(plan.stack_um)
            + parasitics.run(plan.lateral_um, plan.lateral_width_um, plan.lateral_metal))


def emitter_branch(plan):
    return parasitics.run(plan.emitter_um, plan.emitter_width_um, plan.lateral_metal)


def bus_definitions(cell, plan):
    if not plan.buses:
        return []
    width = plan.bus_width_um * 1e-6
    pitch = unit_pitch_um() * 1e-6
    return [line_model.subcircuit(f"{cell}_bus", width, pitch).rstrip(),
            line_model.subcircuit(f"{cell}_bus_half", width, pitch / 2).rstrip()]


def _bus(cell, name, feed, count, plan):
    """junction nodes of a bus of count units fed at its middle, and its rows"""
    if count == 1 or not plan.buses:
        return [feed] * count, []
    junctions = [f"{feed}_{index + 1}" for index in range(count)]
    rows = []
    if count % 2:
        junctions[count // 2] = feed
    else:
        left, right = junctions[count // 2 - 1], junctions[count // 2]
        rows += [f"x{name}_feed_left {feed} {left} gnd {cell}_bus_half",
                 f"x{name}_feed_right {feed} {right} gnd {cell}_bus_half"]
    for index in range(count - 1):
        if count % 2 == 0 and index == count // 2 - 1:
            continue
        rows.append(f"x{name}_{index + 1} {junctions[index]} {junctions[index + 1]} gnd {cell}_bus")
    return junctions, rows


def units(cell, name, count, collector, base, plan):
    """count npn13G2 units between the collector and base nodes, through the planned buses, stacks and
    emitter tie-downs"""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise PlanError(f"count {count!r}: a whole number of units from 1 up")
    collectors, rows = _bus(cell, f"{name}_collector_bus", collector, count, plan)
    bases, base_rows = _bus(cell, f"{name}_base_bus", base, count, plan)
    rows += base_rows
    for index in range(count):
        device = f"{name}{index + 1}"
        c, b, e = collectors[index], bases[index], "gnd"
        if plan.stacks:
            branch = terminal_branch(plan)
            rows += branch.spice(f"{device}_collector", collectors[index], f"{device}_c")
            rows += branch.spice(f"{device}_base", bases[index], f"{device}_b")
            rows += emitter_branch(plan).spice(f"{device}_emitter", f"{device}_e", "gnd")
            c, b, e = f"{device}_c", f"{device}_b", f"{device}_e"
        rows.append(shared.npn_instance(device, c, b, e, "gnd", 1))
    return rows


def branches(farads, plan):
    """how many MIMs of their own lead a bypass takes for each to resonate above the plan's frequency"""
    farads = _capacitance(farads)
    if not plan.bypass_leads:
        return 1
    for count in range(1, MOST_BRANCHES + 1):
        side = mim_side_um(farads / count)
        lead = parasitics.mim_lead(side, plan.mim_feed_um)
        if parasitics.resonance_hz(passives.mim_capacitance(side), lead) >= plan.bypass_resonance_hz:
            return count
    raise PlanError(f"a bypass of {farads * 1e12:.3g} pF does not resonate above "
                    f"{plan.bypass_resonance_hz / 1e9:g} GHz in {MOST_BRANCHES} branches")


def bypass(name, node, farads, plan):
    """a bypass MIM to gnd, split into branches each with its series lead"""
    farads = _capacitance(farads)
    count = branches(farads, plan)
    if not plan.bypass_leads:
        return [mim(name, node, "gnd", farads)]
    side = mim_side_um(farads / count)
    lead = parasitics.mim_lead(side, plan.mim_feed_um)
    rows = []
    for index in range(count):
        branch = f"{name}_{index + 1}" if count > 1 else name
        rows += lead.spice(f"{branch}_lead", node, f"{branch}_plate")
        rows.append(mim(branch, f"{branch}_plate", "gnd", farads / count))
    return rows


def floor_lines(plan, combiner_end_um):
    """lengths in um of each W-amp's line to its combiner and of each line between the combiners, from
    the first floor plan: outputs at the tap pitch, each combiner centred over the pair that it joins"""
    if not plan.lines:
        return 0.0, 0.0
    wamp = plan.tap_pitch_um / 2 - combiner_end_um + plan.clearance_um
    tree = plan.tap_pitch_um - combiner_end_um + plan.clearance_um
    # the tree's line is half a pitch longer, so the W-amp's goes negative first
    if wamp < 0:
        raise PlanError(f"the floor plan's wamp line is {wamp:g} um long: a combiner end of {combiner_end_um:g} um "
                        f"does not fit a tap pitch of {plan.tap_pitch_um:g} um with {plan.clearance_um:g} um "
                        f"clearance")
    return wamp, tree
