import dataclasses
import heapq
import math

import pytest
from scipy.optimize import brentq

from runtap import design
from runtap.cells import passives, planned
from runtap.models import parasitics

PLAN = design.PARASITICS
# full and half pitch ladders on each bus
LADDERS = {1: (0, 0), 2: (0, 2), 3: (2, 0), 6: (4, 2)}


def pitches(rows, start, blocked=()):
    """distance in unit pitches from start to every node it reaches through buses and branches"""
    weights = {"cell_bus": 1.0, "cell_bus_half": 0.5}
    edges = {}
    for row in rows:
        fields = row.split()
        if fields[0][0] in "rl" or fields[-1] in weights:
            weight = weights.get(fields[-1], 0.0)
            edges.setdefault(fields[1], []).append((fields[2], weight))
            edges.setdefault(fields[2], []).append((fields[1], weight))
    reached, queue = {}, [(0.0, start)]
    while queue:
        distance, node = heapq.heappop(queue)
        if node in reached or node in blocked or node == "gnd":
            continue
        reached[node] = distance
        queue += [(distance + weight, other) for other, weight in edges.get(node, [])]
        heapq.heapify(queue)
    return reached


def devices(rows):
    return [row.split()[1:3] for row in rows if " npn13G2 " in row]


@pytest.mark.parametrize("count", LADDERS)
def test_units_hang_on_buses_fed_at_the_middle(count):
    rows = planned.units("cell", "q", count, "out", "in", PLAN)
    terminals = devices(rows)
    assert len(terminals) == count
    full, half = LADDERS[count]
    assert sum(row.endswith(" cell_bus") for row in rows) == 2 * full
    assert sum(row.endswith(" cell_bus_half") for row in rows) == 2 * half

    collectors, bases = pitches(rows, "out"), pitches(rows, "in")
    for index, (collector, base) in enumerate(terminals):
        assert collectors[collector] == bases[base] == abs(index - (count - 1) / 2)
        assert base not in collectors and collector not in bases

    if count == 6:
        left = pitches(rows, terminals[0][0], blocked={"out"})
        assert [collector in left for collector, base in terminals] == [True] * 3 + [False] * 3


def test_without_buses_every_unit_joins_the_feed():
    rows = planned.units("cell", "q", 4, "out", "in", dataclasses.replace(PLAN, buses=False))
    assert not any("_bus" in row for row in rows)
    collectors, bases = pitches(rows, "out"), pitches(rows, "in")
    assert all(collectors[collector] == bases[base] == 0 for collector, base in devices(rows))
    assert devices(planned.units("cell", "q", 4, "out", "in", design.NONE)) == [["out", "in"]] * 4


def test_without_stacks_no_branch_is_written():
    rows = planned.units("cell", "q", 3, "out", "in", dataclasses.replace(PLAN, stacks=False))
    assert not any(row[0] in "rl" for row in rows)
    assert len(devices(rows)) == 3


def test_a_bypass_splits_just_past_its_largest_single_mim():
    def excess(side):
        lead = parasitics.mim_lead(side, PLAN.mim_feed_um)
        return parasitics.resonance_hz(passives.mim_capacitance(side), lead) - PLAN.bypass_resonance_hz

    largest = passives.mim_capacitance(brentq(excess, 2.0, 100.0))
    assert planned.branches(0.99 * largest, PLAN) == 1
    assert planned.branches(1.01 * largest, PLAN) == 2
    assert planned.branches(100 * largest, dataclasses.replace(PLAN, bypass_leads=False)) == 1
    with pytest.raises(ValueError, match="does not resonate"):
        planned.branches((planned.MOST_BRANCHES + 1) * largest, PLAN)


@pytest.mark.parametrize("farads", [0.3e-12, 1e-12, 5e-12])
def test_every_bypass_branch_resonates_above_the_plan(farads):
    rows = planned.bypass("bypass", "vcc", farads, PLAN)
    henries = [float(row.split()[-1]) for row in rows if row.startswith("l")]
    sides = [float(row.split("w=")[1].split("u")[0]) for row in rows if "cap_cmim" in row]
    assert len(henries) == len(sides) == planned.branches(farads, PLAN)
    capacitances = [passives.mim_capacitance(side) for side in sides]
    assert sum(capacitances) == pytest.approx(farads, rel=0.01, abs=0)
    for capacitance, inductance in zip(capacitances, henries):
        assert 1 / (2 * math.pi * math.sqrt(capacitance * inductance)) >= PLAN.bypass_resonance_hz


def test_floor_lines():
    assert planned.floor_lines(design.NONE, 40.0) == (0, 0)
    assert planned.floor_lines(PLAN, 40.0) == pytest.approx((150 - 40 + 20, 300 - 40 + 20))


@pytest.mark.parametrize("count", [0, -1, 1.0, True])
def test_a_stage_without_a_whole_unit_fails(count):
    with pytest.raises(ValueError, match="whole number of units"):
        planned.units("wamp", "q", count, "collector", "base", design.PARASITICS)


BAD_FARADS = [math.nan, -1e-12, 0.0, math.inf, "1p", None]


@pytest.mark.parametrize("farads", BAD_FARADS)
def test_a_mim_refuses_a_capacitance_that_is_not_positive(farads):
    with pytest.raises(planned.PlanError, match="^capacitance"):
        planned.mim_side_um(farads)


@pytest.mark.parametrize("plan", [PLAN, design.NONE], ids=["leads", "no leads"])
@pytest.mark.parametrize("farads", BAD_FARADS)
def test_a_bypass_refuses_a_capacitance_that_is_not_positive(farads, plan):
    with pytest.raises(planned.PlanError, match="^capacitance"):
        planned.bypass("bypass", "vcc", farads, plan)
    with pytest.raises(planned.PlanError, match="^capacitance"):
        planned.branches(farads, plan)


def test_a_mim_side_stays_between_the_kit_and_the_search():
    least, most = planned.LEAST_MIM_UM, planned.MOST_MIM_UM
    assert planned.mim_side_um(1e-21) == least
    assert planned.mim_side_um(passives.mim_capacitance(least)) == least
    assert planned.mim_side_um(passives.mim_capacitance(2.0)) == 2.0
    assert planned.mim_side_um(passives.mim_capacitance(most)) == most
    with pytest.raises(planned.PlanError, match="needs a MIM side over 1000 um"):
        planned.mim_side_um(1.001 * passives.mim_capacitance(most))


def test_a_floor_plan_with_a_negative_line_is_refused():
    assert planned.floor_lines(dataclasses.replace(PLAN, tap_pitch_um=40.0), 40.0) == pytest.approx((0.0, 20.0))
    with pytest.raises(planned.PlanError, match="^the floor plan's wamp line is -0.005 um long"):
        planned.floor_lines(dataclasses.replace(PLAN, tap_pitch_um=39.99), 40.0)
    with pytest.raises(planned.PlanError, match="^the floor plan's wamp line is -0.005 um long"):
        planned.floor_lines(dataclasses.replace(PLAN, tap_pitch_um=20.0, clearance_um=29.995), 40.0)


def test_the_chain_refuses_a_negative_floor_line():
    from runtap.cells import chain
    assert chain.floor_lines(PLAN)[0] > 0
    with pytest.raises(planned.PlanError, match="^the floor plan's wamp line"):
        chain.floor_lines(dataclasses.replace(PLAN, tap_pitch_um=10.0, clearance_um=1.0))
