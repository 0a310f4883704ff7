from dataclasses import dataclass

import klayout.db as db

from runtap import design
from runtap.cells import npn
from runtap.kit import devices, draw, stack

UNIT_GAP_UM = 0.6
COLUMN_GAP_UM = 1.5
MIM_MARGIN_UM = 0.6
MIM_INSET_UM = 4.0
STACK_OFFSET_UM = 1.2
OUTPUT_OFFSET_UM = 2.6
PIN_OFFSET_UM = 6.0
BUS_UM = 0.6


@dataclass(frozen=True)
class Geometry:
    """the unit's extent, measured once from the kit's PCell"""
    ring: db.DBox
    pitch: float

    @classmethod
    def measure(cls, nx):
        layout = devices.new_layout()
        probe = layout.create_cell("probe")
        unit = npn.place(probe, 0, 0, nx)
        implant = draw.shapes_of(probe, "pSD.drawing").bbox().to_dtype(layout.dbu)
        return cls(unit.ring, implant.width() + UNIT_GAP_UM)


def _mim(cell, side, x, y):
    draw.instance(cell, devices.pcell(cell.layout(), "cmim", w=devices.um(side), l=devices.um(side)), x, y)


def _stack(cell, bottom, top, x, y):
    draw.instance(cell, draw.via_stack(cell.layout(), bottom, top), x, y)


# the kit's rppd has its head contacts centred 0.28 um beyond each end of the body
RPPD_HEAD_UM = 0.28


def _feed(cell, length, width, x, y):
    """rppd laid along x with its near head at (x, y); returns the far head's centre"""
    resistor = devices.pcell(cell.layout(), "rppd", w=devices.um(width), l=devices.um(length), b=0)
    draw.instance(cell, resistor, x + RPPD_HEAD_UM, y + width / 2, rotation=3)
    return x + length + 2 * RPPD_HEAD_UM, y


def _head_to_metal2(cell, x, y):
    draw.box(cell, "Metal2.drawing", x - 0.17, y - 0.23, x + 0.17, y + 0.23)
    draw.via1(cell, x - 0.15, y - 0.23, x + 0.15, y + 0.23)


def _head_to_metal3(cell, x, y):
    _head_to_metal2(cell, x, y)
    draw.via_row(cell, "Via2.drawing", stack.rule("Vn_a"), stack.rule("Vn_b"), x - 0.15, y - 0.23, x + 0.15,
                 y + 0.23, stack.rule("Vn_c"), stack.rule("Vn_c1"))


def _pin_on_stack(cell, text, x, y):
    draw.pin(cell, "TopMetal2", text, x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def tap_row(layout, parameters=design.DEFAULT):
    parameters.validate()
    geometry = Geometry.measure(parameters.unit_nx)
    ring = geometry.ring
    cell = layout.create_cell("tap_row")
    widest = max(parameters.units(stage, tap) for stage in range(parameters.stages)
                 for tap in range(parameters.taps))
    column = max(widest * geometry.pitch, 2 * PIN_OFFSET_UM + max(
        parameters.mim_um(position) for position in range(parameters.stages + 1)) + 4) + COLUMN_GAP_UM
    first_centre = geometry.pitch / 2 - ring.center().x
    dummy = geometry.pitch
    right_dummy = dummy + parameters.taps * column
    left_edge = -2.5
    right_edge = right_dummy + geometry.pitch + 2.5
    rails = []

    def column_x(tap):
        return dummy + tap * column

    # bands from the input up: MIM, feed, base bus, units, collector bus
    band = 0.0
    collector_stack = {}
    for stage in range(parameters.stages + 1):
        side = parameters.mim_um(stage)
        middle = band + MIM_MARGIN_UM + side / 2
        for tap in range(parameters.taps):
            mim_x = column_x(tap) + MIM_INSET_UM
            _mim(cell, side, mim_x, band + MIM_MARGIN_UM)
            right = mim_x + side + STACK_OFFSET_UM
            draw.box(cell, "TopMetal1.drawing", mim_x + side - 0.5, middle - 1.0, right, middle + 1.0)
            draw.box(cell, "Metal5.drawing", mim_x - 3.4, middle - 1.0, mim_x - MIM_MARGIN_UM, middle + 1.0)
            if stage == 0:
                _stack(cell, "TopMetal1", "TopMetal2", right, middle)
                _pin_on_stack(cell, f"in{tap + 1}", right, middle)
            else:
                _stack(cell, "Metal2", "TopMetal2", right, middle)
                _pin_on_stack(cell, f"c{stage}_{tap + 1}", right, middle)
                low = collector_stack[tap]
                draw.box(cell, "Metal2.drawing", right - 0.3, low, right + 0.3, middle)
            if stage == parameters.stages:
                # the output stack's TopMetal1 keeps TM1.b from the top plate
                _stack(cell, "Metal5", "TopMetal2", mim_x - OUTPUT_OFFSET_UM, middle)
                _pin_on_stack(cell, f"out{tap + 1}", mim_x - OUTPUT_OFFSET_UM, middle)
            else:
                _stack(cell, "Metal2", "Metal5", mim_x - STACK_OFFSET_UM, middle)
        if stage == parameters.stages:
            break

        feed_y = band + side + 2 * MIM_MARGIN_UM + 1.5
        base_bus = feed_y + 1.0
        unit_y = base_bus + BUS_UM / 2 + npn.STRAP_UM - ring.bottom
        collector_bus = unit_y + ring.top + npn.STRAP_UM - BUS_UM / 2
        rail = (unit_y + ring.bottom - 0.9, unit_y + ring.bottom + npn.RING_WIDTH_UM)
        rails.append(rail)
        draw.box(cell, "Metal1.drawing", left_edge, rail[0], right_edge, rail[1])

        # matched row with a dummy at each end
        for x in (first_centre, right_dummy + first_centre):
            unit = npn.place(cell, x, unit_y, parameters.unit_nx)
            npn.guard_ring(cell, unit)
            npn.tie_off(cell, unit)

        far_heads = []
        for tap in range(parameters.taps):
            mim_x = column_x(tap) + MIM_INSET_UM
            base_x = mim_x - STACK_OFFSET_UM
            units = parameters.units(stage, tap)
            centres = [column_x(tap) + first_centre + index * geometry.pitch for index in range(units)]
            for x in centres:
                unit = npn.place(cell, x, unit_y, parameters.unit_nx)
                npn.guard_ring(cell, unit)
                npn.ground_emitter(cell, unit)
            draw.box(cell, "Metal2.drawing", base_x - 0.3, base_bus - BUS_UM / 2, centres[-1] + 0.4,
                     base_bus + BUS_UM / 2)
            draw.box(cell, "Metal2.drawing", base_x - 0.3, middle, base_x + 0.3, base_bus)
            right = mim_x + parameters.mim_um(stage + 1) + STACK_OFFSET_UM
            draw.box(cell, "Metal2.drawing", centres[0] - 0.4, collector_bus - BUS_UM / 2,
                     max(right + 0.3, centres[-1] + 0.4), collector_bus + BUS_UM / 2)
            collector_stack[tap] = collector_bus - BUS_UM / 2

            # base feed from the base line to the bias line on Metal3
            length = parameters.feed_length_um(stage, tap)
            far_x, far_y = _feed(cell, length, parameters.feed_width_um, base_x, feed_y)
            _head_to_metal2(cell, base_x, feed_y)
            _head_to_metal3(cell, far_x, far_y)
            far_heads.append(far_x)
            if stage == parameters.stages - 1:
                pin_x = mim_x + parameters.mim_um(stage) + PIN_OFFSET_UM + 2.0
                draw.box(cell, "Metal3.drawing", min(far_x - 0.3, pin_x), feed_y - BUS_UM / 2, max(far_x + 0.3, pin_x),
                         feed_y + BUS_UM / 2)
                _stack(cell, "Metal3", "TopMetal2", pin_x, feed_y)
                _pin_on_stack(cell, f"vb{stage + 1}_{tap + 1}", pin_x, feed_y)
        if stage < parameters.stages - 1:
            pin_x = left_edge - 3.5
            draw.box(cell, "Metal3.drawing", pin_x, feed_y - BUS_UM / 2, far_heads[-1] + 0.3, feed_y + BUS_UM / 2)
            _stack(cell, "Metal3", "TopMetal2", pin_x, feed_y)
            _pin_on_stack(cell, f"vb{stage + 1}", pin_x, feed_y)
        band = collector_bus + BUS_UM / 2 + 0.8

    # ground straps at both ends join the rails
    for x0, x1 in ((left_edge, left_edge + 1.5), (right_edge - 1.5, right_edge)):
        draw.box(cell, "Metal1.drawing", x0, 2.0, x1, rails[-1][1])
    _stack(cell, "Metal1", "TopMetal2", left_edge + 0.75, 4.0)
    _pin_on_stack(cell, "gnd", left_edge + 0.75, 4.0)
    return cell
