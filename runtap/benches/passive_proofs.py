import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from runtap.cells import passives, wilkinson
from runtap.kit import devices, files, inputs, stack
from runtap.models import line_model, spice
from runtap.cells.lines import LayoutError
from runtap.kit.rst import list_table

FREQUENCIES = (105e9, 140e9)
REFERENCE_OHM = 50.0
ARRAY = dict(rows=2, columns=2, unit=5.0)

# bound on abs(S_model - S_hand) for every entry. The hand calculation has no
# junction, bends, leads or stacks, and these move the divider by a few hundredths;
# a resistor of twice its value moves S22 and S23 by 0.17 and an arm of twice its
# length moves S21 by more than 0.5.
BOUND = 0.08


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Network:
    """a subcircuit under test, with its signal ports in order and its ground last"""
    name: str
    netlist: str
    ports: tuple


def kit_lines(corner="typ"):
    models = stack.kit_root() / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / 'cornerRES.lib'} res_{corner}", f".lib {models / 'cornerCAP.lib'} cap_{corner}",
            ".temp 27"]


def spice_init():
    osdi = stack.kit_root() / "libs.tech" / "ngspice" / "osdi" / "r3_cmc.osdi"
    if not osdi.is_file():
        raise ProofError(f"the kit's rppd model is missing: {osdi}")
    return f"set ng_nomodcheck\nset num_threads=1\nosdi {osdi}\n"


def deck(networks):
    """every port of every network driven in turn by 2 V behind 50 ohm, the others loaded with 50 ohm"""
    text = ["passive model proofs", *kit_lines()]
    for network in networks:
        text.append(network.netlist)
        count = len(network.ports)
        for drive in range(count):
            nodes = [f"{network.name}_d{drive}_{port}" for port in network.ports]
            for index, node in enumerate(nodes):
                if index == drive:
                    text += [f"v{network.name}_d{drive} {node}_s 0 dc 0 ac 2",
                             f"r{network.name}_d{drive}_{index} {node}_s {node} {REFERENCE_OHM:g}"]
                else:
                    text.append(f"r{network.name}_d{drive}_{index} {node} 0 {REFERENCE_OHM:g}")
            text.append(f"x{network.name}_d{drive} {' '.join(nodes)} 0 {spice.subcircuit_name(network.netlist)}")
    text.append(".control")
    for frequency in FREQUENCIES:
        text.append(f"ac lin 1 {frequency:.6e} {frequency:.6e}")
        for network in networks:
            for drive in range(len(network.ports)):
                for index, port in enumerate(network.ports):
                    node = f"v({network.name}_d{drive}_{port})" + (" - 1" if index == drive else "")
                    figure = _figure(network, frequency, index, drive)
                    text += [f"let {figure}_re = real({node})", f"let {figure}_im = imag({node})",
                             f'echo "figure {figure}_re $&{figure}_re"', f'echo "figure {figure}_im $&{figure}_im"']
    text += [".endc", ".end", ""]
    return "\n".join(text)


def _figure(network, frequency, row, column):
    return f"{network.name}_{frequency / 1e9:g}_s{row + 1}{column + 1}"


def scattering(network, figures, frequency):
    count = len(network.ports)
    result = np.zeros((count, count), dtype=complex)
    for row in range(count):
        for column in range(count):
            key = _figure(network, frequency, row, column)
            try:
                result[row, column] = complex(figures[key + "_re"], figures[key + "_im"])
            except KeyError as missing:
                raise ProofError(f"figure {missing} missing for {network.name}") from None
    return result


def names(networks):
    return [f"{_figure(network, frequency, row, column)}_{part}" for network in networks for frequency in FREQUENCIES
            for row in range(len(network.ports)) for column in range(len(network.ports)) for part in ("re", "im")]


def networks():
    layout = devices.new_layout()
    divider = wilkinson.wilkinson(layout, 50.0, 140e9, name="divider")
    array = passives.cmim_array(layout, name="array", **ARRAY)
    termination = passives.rppd_termination(layout, 50.0, name="termination")
    return (Network("divider", divider.spice, ("p1", "p2", "p3")),
            Network("array", array.spice, ("a", "b")),
            Network("termination", termination.spice, ("a",)))


def hand(frequency, plan=None):
    plan = plan or wilkinson.wilkinson_plan(50.0, 140e9)
    width = plan.arm_width * stack.MICRON
    return wilkinson.ideal(plan.impedance, line_model.line(width, frequency).propagation,
                           line_model.line(width, plan.frequency).propagation)


@dataclass(frozen=True)
class Divider:
    frequency: float
    model: np.ndarray
    hand: np.ndarray

    @property
    def largest(self):
        return float(np.max(np.abs(self.model - self.hand)))

    @property
    def passed(self):
        return self.largest <= BOUND


def _db(value):
    return 20 * math.log10(max(abs(value), 1e-12))


def series_capacitance(matrix, frequency, reference=REFERENCE_OHM):
    """the capacitance between the ports of a two-port from -Y12"""
    identity = np.eye(2)
    admittance = np.linalg.inv(identity + matrix) @ (identity - matrix) / reference
    return -admittance[0, 1].imag / (2 * math.pi * frequency)


def input_impedance(reflection, reference=REFERENCE_OHM):
    return reference * (1 + reflection) / (1 - reflection)


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    items = networks()
    path = folder / "passive_proofs.sp"
    path.write_text(deck(items))
    run_folder = folder / "run"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(spice_init())
    figures = spice.run(path, run_folder, names(items), timeout_s=300)
    divider, array, termination = items
    dividers = [Divider(frequency, scattering(divider, figures, frequency), hand(frequency))
                for frequency in FREQUENCIES]
    arrays = {frequency: series_capacitance(scattering(array, figures, frequency), frequency)
              for frequency in FREQUENCIES}
    terminations = {frequency: input_impedance(scattering(termination, figures, frequency)[0, 0])
                    for frequency in FREQUENCIES}
    return dividers, arrays, terminations


def divider_table(dividers):
    rows = []
    for item in dividers:
        for label, (row, column) in (("insertion loss S21", (1, 0)), ("input match S11", (0, 0)),
                                     ("output match S22", (1, 1)), ("isolation S32", (2, 1))):
            model, reference = item.model[row, column], item.hand[row, column]
            rows.append([f"{item.frequency / 1e9:g}", label, f"{_db(model):.2f}", f"{_db(reference):.2f}",
                         f"{abs(model - reference):.3f}"])
        rows.append([f"{item.frequency / 1e9:g}", "largest of all nine", "", "", f"{item.largest:.3f}"])
    return list_table(["GHz", "figure", "model (dB)", "hand (dB)", "abs(dS)"], rows)


def array_table(arrays):
    count = ARRAY["rows"] * ARRAY["columns"]
    nominal = count * passives.mim_capacitance(ARRAY["unit"])
    rows = [[f"{frequency / 1e9:g}", f"{nominal * 1e15:.2f}", f"{value * 1e15:.2f}",
             f"{100 * (value / nominal - 1):+.1f}"] for frequency, value in arrays.items()]
    return list_table(["GHz", "rows x columns x unit (fF)", "model, -Y12 (fF)", "difference (%)"], rows)


def termination_table(terminations):
    rows = [[f"{frequency / 1e9:g}", f"{value.real:.2f}", f"{value.imag:.2f}",
             f"{_db((value - REFERENCE_OHM) / (value + REFERENCE_OHM)):.1f}"] for frequency, value in terminations.items()]
    return list_table(["GHz", "R (ohm)", "X (ohm)", "S11 (dB)"], rows)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python -m runtap.benches.passive_proofs FOLDER TABLE")
    try:
        dividers, arrays, terminations = run(arguments[0])
    except LayoutError as error:
        print(f"passive proof failed: {error}", file=sys.stderr)
        raise SystemExit(1) from None
    files.write_text(arguments[1], "\n\n".join([divider_table(dividers), array_table(arrays),
                                               termination_table(terminations)]) + "\n")
    failed = [item for item in dividers if not item.passed]
    for item in failed:
        print(f"wilkinson proof failed: at {item.frequency / 1e9:g} GHz the model is {item.largest:.3g} from the "
              f"hand calculation, over {BOUND}")
    if failed:
        raise SystemExit(1)
    print(f"wilkinson proof: {len(dividers)} frequencies within {BOUND} of the hand calculation")


if __name__ == "__main__":
    inputs.one_line_errors("runtap.benches.passive_proofs")
    main(sys.argv[1:])
