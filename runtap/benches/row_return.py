import sys

from runtap import design
from runtap.cells import netlist
from runtap.checks import emitter_return, mesh, readback
from runtap.kit import files, inputs
from runtap.kit.rst import list_table


def _network(matrix, names, suffix):
    """resistors of a reduced conductance matrix between the emitters and to ground"""
    lines = []
    for row, name in enumerate(names):
        to_ground = matrix[row].sum()
        if to_ground <= 0:
            raise emitter_return.ReturnError(f"{name} has no conductance to ground in the reduced network")
        lines.append(f"r{name}_{suffix} e{name}_{suffix} 0 {1 / to_ground:.6g}")
        for column in range(row + 1, len(names)):
            if matrix[row, column] < 0:
                lines.append(f"r{name}_{names[column]}_{suffix} e{name}_{suffix} e{names[column]}_{suffix} "
                             f"{-1 / matrix[row, column]:.6g}")
    return lines


def deck(returns, parameters=design.DEFAULT):
    lines = [
        "row_return: collector currents of the tap row with its emitter return measured from the layout",
        "* written by runtap.benches.row_return from build/gds/tap_row.gds and runtap.design; edit those, not this file",
        "* copies: plain has the emitters on ground, series a resistor each (its return with the others open),",
        "* pin the reduced mesh to the gnd pin, metal1 the reduced mesh to the Metal1 under that pin",
        "vsupply vcc 0 {vdd}",
        f"vbias1 vb1 0 {emitter_return.BIAS_V}",
        f"vbias2 vb2 0 {emitter_return.BIAS_V}",
    ]
    lines += [f"vbias{parameters.stages}_{tap} vb{parameters.stages}_{tap} 0 {emitter_return.BIAS_V}"
              for tap in range(1, parameters.taps + 1)]

    for case in emitter_return.CASES:
        lines.append(f"* {case}")
        for tap in range(1, parameters.taps + 1):
            for stage in range(1, parameters.stages + 1):
                node = f"{stage}_{tap}_{case}"
                lines.append(f"vc{node} vcc c{node} 0")
                lines.append(netlist.feed(f"xfeed{node}", f"b{node}", "0", parameters, stage, tap))
                for unit in range(1, parameters.units(stage - 1, tap - 1) + 1):
                    emitter = "0" if case == "plain" else f"eq{stage}_{tap}_{unit}_{case}"
                    lines.append(f"xq{node}_{unit} c{node} b{node} {emitter} 0 npn13g2_ring")
        names = [unit.name for unit in returns.units]
        if case == "series":
            lines += [f"r{name}_series e{name}_series 0 {returns.ohms_pin[name]:.6g}" for name in names]
        elif case == "pin":
            lines += _network(*returns.pin, case)
        elif case == "metal1":
            lines += _network(*returns.metal1, case)

    lines += [".control", "op"]
    for case in emitter_return.CASES:
        figures = []
        for stage in range(1, parameters.stages + 1):
            for tap in range(1, parameters.taps + 1):
                node = f"{stage}_{tap}_{case}"
                lines.append(f"let ic{node} = 1000 * i(vc{node})")
                figures.append(f"ic{node}")
        lines.append(f"let icc_{case} = " + " + ".join(figures))
        lines.append(f"print {' '.join(figures)} icc_{case}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def table(returns, parameters=design.DEFAULT):
    rows = []
    for unit in returns.units:
        if unit.stage != parameters.stages:
            continue
        rows.append([f"tap {unit.tap}, unit {unit.name.rsplit('_', 1)[1]}", f"{returns.ohms_pin[unit.name]:.2f}",
                     f"{returns.ohms_metal1[unit.name]:.2f}", f"{returns.emitter_um[unit.name]:.1f}",
                     f"{returns.collector_um[unit.name]:.1f}"])
    header = ["last-stage unit", "emitter return to the gnd pin, ohm", "to the Metal1 under the pin, ohm",
              "emitter path, um", "collector path, um"]
    note = (f".. written by runtap.benches.row_return from build/gds/tap_row.gds on a {emitter_return.STEP_UM} um mesh; "
            "edit that, not this file")
    return note + "\n\n" + list_table(header, rows) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print("usage: python -m runtap.benches.row_return TAP_ROW.gds DECK.sp TABLE.rst", file=sys.stderr)
        return 2
    try:
        returns = emitter_return.measure(arguments[0])
    except (emitter_return.ReturnError, readback.ReadError, mesh.MeshError) as error:
        print(f"emitter-return: {arguments[0]}: {readback.first_line(error)}", file=sys.stderr)
        return 1
    files.write_text(arguments[1], deck(returns))
    files.write_text(arguments[2], table(returns))
    return 0


if __name__ == "__main__":
    inputs.one_line_errors("runtap.benches.row_return")
    sys.exit(main(sys.argv[1:]))
