import cmath
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from runtap.cells import lines
from runtap.kit import devices, files, inputs, stack
from runtap.models import line_model, spice
from runtap.kit.rst import list_table

FREQUENCIES = (105e9, 140e9, 200e9)
LINE_LENGTH_UM = 1000.0
REFERENCE_OHM = 50.0
MEANDER = dict(length=1400.0, spacing=341.0, legs=4, leads=(110.0, 130.0))
PARAMETERS = ("s11", "s21", "s12", "s22")

# bounds on |S - S_model| and on the phase of S21 - S21_model. The LTRA line is exact,
# so its bound is set by ngspice's six printed digits and catches a factor of 2 in any
# of R, L and C on 1 mm. The ladders are bounded by their sections and their skin and
# loss fits.
BOUNDS = {"ltra": (1e-4, 0.01), "ladder": (5e-3, 0.3), "meander": (5e-3, 0.3)}


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    """a two-port netlist, its instance line with the fields direction, a and b (ground 0), and the model's
    ABCD at each frequency"""
    name: str
    kind: str
    netlist: str
    instance: str
    abcd: dict


def _ghz(frequency):
    return f"{frequency / 1e9:g}"


def ltra_cases(width_um, length_um=LINE_LENGTH_UM):
    """one LTRA line for each frequency, with the model's R, L and C there. LTRA in ngspice refuses
    a line with R, L, G and C all nonzero, so G is zero on both sides and the ladder case carries it."""
    width, length = width_um * stack.MICRON, length_um * stack.MICRON
    cases = []
    for frequency in FREQUENCIES:
        model = line_model.line(width, frequency, tangent=0.0)
        name = f"ltra{_ghz(frequency)}"
        netlist = (f".model {name}_line ltra r={model.resistance:.9e} l={model.inductance:.9e} g=0 "
                   f"c={model.capacitance:.9e} len={length:.9e}")
        cases.append(Case(name, "ltra", netlist, f"o{name}{{direction}} {{a}} 0 {{b}} 0 {name}_line",
                          {frequency: model.abcd(length)}))
    return cases


def ladder_case(width_um, length_um=LINE_LENGTH_UM):
    width, length = width_um * stack.MICRON, length_um * stack.MICRON
    name = "ladder"
    netlist = line_model.subcircuit(name, width, length)
    return Case(name, "ladder", netlist, f"x{name}{{direction}} {{a}} {{b}} 0 {name}",
                {frequency: line_model.line(width, frequency).abcd(length) for frequency in FREQUENCIES})


def meander_case(width_um):
    """the meander drawn, and its model from the path read back from its GDS"""
    name = "meander"
    primitive = lines.meander(devices.new_layout(), width_um, name=name, **MEANDER)
    trace = primitive.traces[0]
    return Case(name, "meander", primitive.spice, f"x{name}{{direction}} {{a}} {{b}} 0 {name}",
                {frequency: lines.trace_abcd(trace, frequency) for frequency in FREQUENCIES})


def deck(cases):
    """each case driven from port 1 and from port 2 by 2 V behind 50 ohm, at each of its frequencies"""
    text = ["line model proofs", f"* {line_model.NO_SOLVER}"]
    for case in cases:
        text.append(case.netlist)
        for direction in ("f", "r"):
            a, b = f"{case.name}_{direction}1", f"{case.name}_{direction}2"
            drive, load = (a, b) if direction == "f" else (b, a)
            text += [f"v{case.name}{direction} {case.name}_{direction}s 0 dc 0 ac 2",
                     f"r{case.name}{direction}s {case.name}_{direction}s {drive} {REFERENCE_OHM:g}",
                     f"r{case.name}{direction}l {load} 0 {REFERENCE_OHM:g}",
                     case.instance.format(direction=direction, a=a, b=b)]
    text.append(".control")
    frequencies = sorted({frequency for case in cases for frequency in case.abcd})
    for frequency in frequencies:
        text.append(f"ac lin 1 {frequency:.6e} {frequency:.6e}")
        for case in cases:
            if frequency not in case.abcd:
                continue
            name = case.name
            probes = {"s11": f"v({name}_f1) - 1", "s21": f"v({name}_f2)",
                      "s12": f"v({name}_r1)", "s22": f"v({name}_r2) - 1"}
            for parameter, expression in probes.items():
                figure = f"{name}_{_ghz(frequency)}_{parameter}"
                text += [f"let {figure}_re = real({expression})", f"let {figure}_im = imag({expression})",
                         f'echo "figure {figure}_re $&{figure}_re"', f'echo "figure {figure}_im $&{figure}_im"']
    text += [".endc", ".end", ""]
    return "\n".join(text)


def figure_names(cases):
    return [f"{case.name}_{_ghz(frequency)}_{parameter}_{part}"
            for case in cases for frequency in case.abcd for parameter in PARAMETERS for part in ("re", "im")]


@dataclass(frozen=True)
class Difference:
    case: str
    kind: str
    frequency: float
    model_s21: complex
    simulated_s21: complex
    largest: float
    phase: float

    @property
    def bounds(self):
        return BOUNDS[self.kind]

    @property
    def passed(self):
        magnitude, phase = self.bounds
        return self.largest <= magnitude and abs(self.phase) <= phase


def compare(cases, figures):
    """the largest |S - S_model| over the four parameters, and the phase error of S21, per case and frequency"""
    differences = []
    for case in cases:
        for frequency, abcd in case.abcd.items():
            model = line_model.scattering(abcd)
            simulated = {}
            for parameter in PARAMETERS:
                key = f"{case.name}_{_ghz(frequency)}_{parameter}"
                try:
                    simulated[parameter] = complex(figures[key + "_re"], figures[key + "_im"])
                except KeyError as missing:
                    raise ProofError(f"figure {missing} missing for {case.name}") from None
            largest = max(abs(simulated[parameter] - model[parameter]) for parameter in PARAMETERS)
            phase = math.degrees(cmath.phase(simulated["s21"] / model["s21"]))
            differences.append(Difference(case.name, case.kind, frequency, model["s21"], simulated["s21"],
                                          largest, phase))
    return differences


def run(folder, width_um=None, meander_width_um=None):
    folder = Path(folder)
    width_um = width_um or design_width(50.0)
    meander_width_um = meander_width_um or design_width(70.7)
    cases = ltra_cases(width_um) + [ladder_case(width_um), meander_case(meander_width_um)]
    path = folder / "line_proofs.sp"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(cases))
    figures = spice.run(path, folder / "run", figure_names(cases), timeout_s=300)
    return compare(cases, figures)


def design_width(impedance):
    """the model's width for an impedance at 140 GHz, on the 0.01 um grid that paths need"""
    return round(line_model.width_for(impedance) / stack.MICRON, 2)


def _db(value):
    return 20 * math.log10(abs(value))


def table(differences):
    rows = [[d.case, _ghz(d.frequency), f"{_db(d.model_s21):.4f}", f"{math.degrees(cmath.phase(d.model_s21)):.2f}",
             f"{_db(d.simulated_s21):.4f}", f"{math.degrees(cmath.phase(d.simulated_s21)):.2f}",
             f"{d.largest:.2e}", f"{d.phase:.3f}", f"{d.bounds[0]:g}, {d.bounds[1]:g}",
             "pass" if d.passed else "FAIL"] for d in differences]
    header = ["case", "GHz", "model S21 (dB)", "model S21 (deg)", "ngspice S21 (dB)", "ngspice S21 (deg)",
              "largest abs(dS)", "S21 phase error (deg)", "bounds", "result"]
    return list_table(header, rows)


def figures_table(impedances=(50.0, 70.7)):
    rows, statics = [], []
    for impedance in impedances:
        width_um = design_width(impedance)
        width = width_um * stack.MICRON
        static = line_model.quasi_static(width, line_model.cross_section())
        corner = line_model.bend(width)
        statics.append([f"{impedance:g}", f"{width_um:.2f}", f"{static.impedance:.2f}", f"{static.permittivity:.3f}",
                        f"{corner.inductance * 1e12:.3f}", f"{corner.capacitance * 1e15:.3f}",
                        f"{line_model.open_end(width) / stack.MICRON:.2f}"])
        for frequency in FREQUENCIES:
            model = line_model.line(width, frequency)
            lossless = line_model.line(width, frequency, tangent=0.0)
            rows.append([f"{impedance:g}", f"{width_um:.2f}", _ghz(frequency), f"{abs(model.impedance):.2f}",
                         f"{model.permittivity:.3f}", f"{2 * math.pi / model.propagation.imag / stack.MICRON:.1f}",
                         f"{model.resistance / 1e3:.2f}", f"{8.686 * lossless.propagation.real / 1e3:.3f}",
                         f"{8.686 * model.propagation.real / 1e3:.3f}"])
    header = ["Z0 asked (ohm)", "width (um)", "GHz", "abs(Z0) (ohm)", "eps_eff from beta", "guided wavelength (um)",
              "R (ohm/mm)", "conductor loss (dB/mm)", "total loss (dB/mm)"]
    static_header = ["Z0 asked (ohm)", "width (um)", "static Z0 (ohm)", "static eps_eff", "bend L (pH)",
                     "bend C (fF)", "open end (um)"]
    return list_table(header, rows) + "\n\n" + list_table(static_header, statics)


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python -m runtap.benches.line_proofs FOLDER PROOF_TABLE FIGURE_TABLE")
    differences = run(arguments[0])
    files.write_text(arguments[1], table(differences) + "\n")
    files.write_text(arguments[2], figures_table() + "\n")
    failed = [d for d in differences if not d.passed]
    for d in failed:
        print(f"line proof failed: {d.case} at {_ghz(d.frequency)} GHz, largest abs(dS) {d.largest:.3g}, "
              f"S21 phase error {d.phase:.3g} deg, bounds {d.bounds}")
    if failed:
        raise SystemExit(1)
    print(f"line proofs: {len(differences)} comparisons within their bounds")


if __name__ == "__main__":
    inputs.one_line_errors("runtap.benches.line_proofs")
    main(sys.argv[1:])
