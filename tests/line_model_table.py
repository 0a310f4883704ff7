import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).parent))

import quasistatic  # noqa: E402
from runtap.kit import files, stack  # noqa: E402
from runtap.models import line_model  # noqa: E402
from runtap.kit.rst import list_table  # noqa: E402

WIDTHS_UM = (2.0, 6.38, 10.0, 15.58, 17.0)


def rows():
    covered = line_model.cross_section()
    uncovered = covered.uncovered()
    table = []
    for width_um in WIDTHS_UM:
        width = width_um * stack.MICRON
        for section, is_covered in ((covered, True), (uncovered, False)):
            model = line_model.quasi_static(width, section)
            solve = quasistatic.converged(width_um, is_covered)
            solution = solve.solution
            table.append([f"{width_um:g}", "covered" if is_covered else "uncovered",
                          f"{model.impedance:.2f}", f"{solution.z0_ohm:.2f}",
                          f"{100 * (model.impedance / solution.z0_ohm - 1):+.2f}",
                          f"{model.permittivity:.3f}", f"{solution.eps_eff:.3f}",
                          f"{100 * (model.permittivity / solution.eps_eff - 1):+.2f}",
                          f"{100 * solve.worst_change:.2f}"])
    return table


def widths():
    section = line_model.cross_section()
    table = []
    for impedance in (50.0, 70.7):
        model = brentq(lambda width: line_model.quasi_static(width, section).impedance - impedance, 1e-6, 60e-6)
        table.append([f"{impedance:g}", f"{model / stack.MICRON:.2f}",
                      f"{quasistatic.width_for(impedance, covered=True):.2f}"])
    return table


def table():
    header = ["width (um)", "stack", "model Z0 (ohm)", "solve Z0 (ohm)", "Z0 error (%)", "model eps_eff",
              "solve eps_eff", "eps_eff error (%)", "solve's own change (%)"]
    width_header = ["Z0 (ohm)", "static model width (um)", "quasi-static solve width (um)"]
    return list_table(header, rows()) + "\n\n" + list_table(width_header, widths())


if __name__ == "__main__":
    np.seterr(all="raise")
    files.write_text(sys.argv[1], table() + "\n")
