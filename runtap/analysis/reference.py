import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from runtap.analysis import fir
from runtap.models import spice
from runtap.kit import files, inputs
from runtap.kit.rst import list_table

NOTICE = "* written by runtap.analysis.reference from its reference cases; edit those, not this file"
TOLERANCE = 0.10


@dataclass(frozen=True)
class Case:
    """the hand model's inputs, and the deck's source and sections from the source end as the dissertation gives
    them, so that ngspice shares no formula with the model"""

    name: str
    line: str
    wamp: fir.Wamp
    source_resistance: float
    sections: tuple
    taps: int = 4
    m: float = 6.0
    z0: float = 50.0
    z_load: float = 50.0
    f0: float = 140e9

    def noise(self):
        return fir.tap_noise(self.wamp, line=self.line, taps=self.taps, m=self.m, z0=self.z0,
                                  z_load=self.z_load, frequency=self.f0)


# appendix B, Fig. B-1 and Fig. B-6; the 30 ohm source is M Z0/(M + N) of section 4.2.1
CONSTANT = Case("noise_constant", "constant",
                fir.Wamp(l_in=134e-12, c_in=14.3e-15, r_b=40.0, c_be=50e-15, g_m=0.07, r_o=500.0,
                              c_o=15e-15, l_out=59e-12, c_out=7.7e-15, i_c=3e-3),
                source_resistance=30.0, sections=(50.0, 50.0, 50.0))
SCALED = Case("noise_scaled", "scaled",
              fir.Wamp(l_in=91e-12, c_in=65e-15, r_b=40.0, c_be=50e-15, g_m=0.07, r_o=500.0,
                            c_o=15e-15, l_out=59e-12, c_out=7.7e-15, i_c=3e-3),
              source_resistance=20.0, sections=(80 / 3, 40.0, 80.0), m=1.0, z0=80.0)
CASES = (CONSTANT, SCALED)


def _si(value):
    return f"{value:.6g}"


def _combiner(taps):
    if taps & (taps - 1):
        raise fir.AnalysisError(f"taps = {taps}: the Wilkinson tree needs a power of two")
    lines, level, nodes = [], 0, [f"w{tap}" for tap in range(1, taps + 1)]
    while len(nodes) > 1:
        level += 1
        merged = []
        for pair in range(0, len(nodes), 2):
            node = "out" if len(nodes) == 2 else f"sum{level}_{pair // 2 + 1}"
            lines.append(f"xsum{level}_{pair // 2 + 1} {nodes[pair]} {nodes[pair + 1]} {node} wilkinson")
            merged.append(node)
        nodes = merged
    return lines


def deck(case):
    """the ideal netlist of Appendix B for ngspice .noise at f0"""
    wamp = case.wamp.validate()
    if len(case.sections) != case.taps - 1:
        raise fir.AnalysisError(f"the delay line has {len(case.sections)} sections, but it needs "
                                     f"{case.taps - 1} sections for {case.taps} taps")
    kelvin = fir.REFERENCE_KELVIN
    frequency = _si(case.f0)
    lines = [
        f"{case.name}: Appendix B reference case, {case.line}-Z0 delay line, ideal elements",
        NOTICE,
        f".options temp={kelvin - 273.15:.2f} tnom={kelvin - 273.15:.2f}",
        "",
        "* source and delay line",
        "vsource in 0 dc 0 ac 1",
        f"rsource in tap1 {_si(case.source_resistance)}",
    ]
    for section, impedance in enumerate(case.sections, start=1):
        lines.append(f"t{section} tap{section} 0 tap{section + 1} 0 z0={_si(impedance)} f={frequency} nl=1")
    if case.line == "constant":
        lines.append(f"rterm tap{case.taps} 0 {_si(case.z0)}")

    lines += ["", "* weighting amplifiers"]
    lines += [f"x{tap} tap{tap} w{tap} wamp" for tap in range(1, case.taps + 1)]
    lines += ["", "* combiner tree"]
    lines += _combiner(case.taps)
    lines.append(f"rload out 0 {_si(case.z_load)} noisy=0")

    # collector shot noise 2 q Ic is the short-circuit noise of a resistor 2 kT/(q Ic), copied by a noiseless CCCS
    shot = 2 * fir.BOLTZMANN * kelvin / (fir.CHARGE * wamp.i_c)
    lines += [
        "",
        ".subckt wamp tap out",
        f"lin tap 0 {_si(wamp.l_in)}",
        f"cin tap b {_si(wamp.c_in)}",
        "vrb b bx dc 0 ac 0",
        f"rb bx bi {_si(wamp.r_b)}",
        f"cbe bi 0 {_si(wamp.c_be)}",
        "* dc path for the floating base",
        "rdc bi 0 1e12 noisy=0",
        f"gm c 0 bi 0 {_si(wamp.g_m)}",
        f"ro c 0 {_si(wamp.r_o)} noisy=0",
        f"co c 0 {_si(wamp.c_o)}",
        f"lout c 0 {_si(wamp.l_out)}",
        f"cout c out {_si(wamp.c_out)}",
        f"rshot shot 0 {_si(shot)}",
        "vshot shot 0 0",
        "fshot c 0 vshot 1",
        ".ends",
        "",
        ".subckt wilkinson a b sum",
        f"ta sum 0 a 0 z0={_si(case.z_load * math.sqrt(2))} f={frequency} nl=0.25",
        f"tb sum 0 b 0 z0={_si(case.z_load * math.sqrt(2))} f={frequency} nl=0.25",
        f"riso a b {_si(2 * case.z_load)} noisy=0",
        ".ends",
        "",
        ".control",
    ]
    sweep = f"lin 1 {frequency} {frequency} 1"
    others = [tap for tap in range(2, case.taps + 1)]

    if case.line == "constant":
        lines.append("* termination noise at each tap")
        for tap in range(1, case.taps + 1):
            lines += [f"noise v(tap{tap}) vsource {sweep}",
                      "let figure = onoise_rterm",
                      f'echo "figure tap{tap}_termination $&figure"']

    lines += ["* noise across c_be of tap 1", f"noise v(x1.bi) vsource {sweep}"]
    if case.line == "constant":
        lines += ["let figure = onoise_rterm", 'echo "figure be_termination $&figure"']
    lines += ["let figure = onoise_r.x1.rb", 'echo "figure be_own $&figure"']
    for tap in others:
        lines += [f"let figure = onoise_r.x{tap}.rb", f'echo "figure be_other{tap} $&figure"']

    def power_sum(device):
        return " + ".join(f"onoise_r.x{tap}.{device}^2" for tap in range(1, case.taps + 1))

    lines += ["* output noise", f"noise v(out) vsource {sweep}",
              "let figure = onoise_spectrum", 'echo "figure out_total $&figure"',
              "let figure = onoise_rsource", 'echo "figure out_source $&figure"',
              f"let figure = {power_sum('rb')}", 'echo "figure out_base $&figure"',
              f"let figure = {power_sum('rshot')}", 'echo "figure out_shot $&figure"']
    if case.line == "constant":
        lines += ["let figure = onoise_rterm^2", 'echo "figure out_termination $&figure"']

    lines += [
        "* correlation of the two base-noise paths, from an ac source in series with r_b of tap 1",
        "alter vsource acmag=0",
        "alter v.x1.vrb acmag=1",
        f"ac lin 1 {frequency} {frequency}",
        "let own = v(x1.bi)",
        "let other = v(x2.bi)",
        "let correlation = own * conj(other) / (mag(own) * mag(other))",
        "let figure = real(correlation)",
        'echo "figure correlation_real $&figure"',
        "let figure = imag(correlation)",
        'echo "figure correlation_imag $&figure"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def figure_names(case):
    names = ["be_own", "out_total", "out_source", "out_base", "out_shot", "correlation_real", "correlation_imag"]
    names += [f"be_other{tap}" for tap in range(2, case.taps + 1)]
    if case.line == "constant":
        names += [f"tap{tap}_termination" for tap in range(1, case.taps + 1)]
        names += ["be_termination", "out_termination"]
    return names


def write_decks(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        files.write_text(folder / f"{case.name}.sp", deck(case))


def simulate(case, deck_folder, run_folder):
    """ngspice .noise of a committed deck, reduced to the hand model's figures"""
    raw = spice.run(Path(deck_folder) / f"{case.name}.sp", Path(run_folder) / case.name, figure_names(case))
    if raw["out_total"] < raw["out_source"]:
        raise spice.SpiceError(f"{case.name}: output noise {raw['out_total']} under the source's own share")
    figures = {
        "v_be_own": raw["be_own"],
        "v_be_other": [raw[f"be_other{tap}"] for tap in range(2, case.taps + 1)],
        "correlation": complex(raw["correlation_real"], raw["correlation_imag"]),
        "out_base": raw["out_base"],
        "out_shot": raw["out_shot"],
        "v_out": math.sqrt(raw["out_total"] ** 2 - raw["out_source"] ** 2),
        "noise_figure_db": 20 * math.log10(raw["out_total"] / raw["out_source"]),
    }
    if case.line == "constant":
        figures["v_tap"] = [raw[f"tap{tap}_termination"] for tap in range(1, case.taps + 1)]
        figures["v_be_termination"] = raw["be_termination"]
        figures["out_termination"] = raw["out_termination"]
    return figures


def largest_difference(hand, simulated):
    """the largest relative difference of simulated values from one hand value, with the value that gave it"""
    values = simulated if isinstance(simulated, (list, tuple)) else [simulated]
    if not values:
        raise fir.AnalysisError("no simulated value to compare")
    if hand == 0 or not math.isfinite(hand):
        raise fir.AnalysisError(f"hand value {hand} cannot be a reference")
    worst = max(values, key=lambda value: abs(value / hand - 1))
    return abs(worst / hand - 1), worst


def agrees(hand, simulated, tolerance=TOLERANCE):
    return largest_difference(hand, simulated)[0] <= tolerance


def load_printed(path):
    path = Path(path)
    if not path.is_file():
        raise fir.AnalysisError(f"printed figures not found: {path}")
    try:
        printed = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise fir.AnalysisError(f"{path}: {error}") from None
    for key in ("fig_4_5", "constant", "scaled"):
        if key not in printed:
            raise fir.AnalysisError(f"{path}: no [{key}] section")
    return printed


def _nano(value):
    return f"{value * 1e9:.4g}"


def _spread(values, format_value):
    low, high = min(values), max(values)
    if format_value(low) == format_value(high):
        return format_value(low)
    return f"{format_value(low)} to {format_value(high)}"


def _degrees(value):
    # -180 and 180 are one phase, printed as 180
    degrees = round(float(np.degrees(np.angle(value))))
    return 180 if degrees == -180 else degrees


def _complex(value):
    return f"{value.real:+.3f} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.3f}"


def report(printed_path, deck_folder, run_folder):
    """the reference tables of the hand analysis document, as reStructuredText"""
    printed = load_printed(printed_path)
    out = [".. written by python -m runtap.analysis.reference; edit runtap/analysis/reference.py, not this file", ""]

    out += ["Loading factor", "~~~~~~~~~~~~~~", ""]
    rows = []
    for row in printed["fig_4_5"]:
        gain, null, attenuation = fir.null_row(row["m"], gmax_db=printed["fig_4_5_gmax_db"])
        rows.append([f"{row['m']:g}", f"{row['gain_db']:g}", f"{gain:.2f}", f"{row['null_db']:g}", f"{null:.2f}",
                     f"{row['attenuation_db']:g}", f"{attenuation:.2f}"])
    out += [list_table(["M", "G_T, Fig. 4-5 (dB)", "G_T, code (dB)", "null, Fig. 4-5 (dB)", "null, code (dB)",
                    "attenuation, Fig. 4-5 (dB)", "attenuation, code (dB)"], rows), ""]

    out += ["Tap voltages", "~~~~~~~~~~~~", ""]
    image = fir.image_null(4, 140e9)
    rows = []
    for label, at_null, at_centre in (
            ("constant, M = 4", fir.constant_line(image, 4), fir.constant_line(140e9, 4)),
            ("constant, M = 6", fir.constant_line(image, 6), fir.constant_line(140e9, 6)),
            ("scaled, Z0 = 80 ohm", fir.scaled_line(image, z0=80), fir.scaled_line(140e9, z0=80))):
        centre = " / ".join(f"{abs(v):.3f}" for v in at_centre.tap_voltages)
        null = " / ".join(f"{abs(v):.3f} at {_degrees(v)}°" for v in at_null.tap_voltages)
        rows.append([label, centre, null])
    out += [list_table(["line", "\\|V1\\| to \\|V4\\| at 140 GHz (per volt of EMF)", "V1 to V4 at 105 GHz"], rows), ""]

    out += ["Section impedances", "~~~~~~~~~~~~~~~~~~", "",
            "Constant-Z0 line with M = 4, in units of Z0, sections counted from the termination as in Fig. 4-4.", ""]
    rows = []
    closed = fir.constant_line_impedances(4)
    for point, frequency in (("f0", 140e9), ("null", image)):
        solved = fir.constant_line(frequency, 4)
        for section in (1, 2, 3):
            index = 3 - section
            rows.append([f"L{section}", "140 GHz" if point == "f0" else "105 GHz",
                         f"{closed[(section, point)][0]:.4f}", f"{solved.section_in[index].real / 50:.4f}",
                         f"{closed[(section, point)][1]:.4f}", f"{solved.section_out[index].real / 50:.4f}"])
    out += [list_table(["section (Fig. 4-4)", "frequency", "Z_in, Fig. 4-4(b)", "Z_in, code", "Z_out, Fig. 4-4(b)",
                    "Z_out, code"], rows), ""]

    for case in CASES:
        hand = case.noise()
        book = printed[case.line]
        simulated = simulate(case, deck_folder, run_folder)
        out += [f"Appendix B, {case.line}-Z0 line", "~" * len(f"Appendix B, {case.line}-Z0 line"), ""]
        rows = []
        if case.line == "constant":
            rows.append(["termination noise, V_n,Z0 (nV/√Hz)", _nano(book["v_termination"]),
                         _nano(hand.v_termination), ""])
            rows.append(["termination noise at each tap (nV/√Hz)", _nano(book["v_tap"]), _nano(hand.v_tap),
                         _spread(simulated["v_tap"], _nano)])
            rows.append(["V_n,be(Z0) (nV/√Hz)", _nano(book["v_be_termination"]), _nano(hand.v_be_termination),
                         _nano(simulated["v_be_termination"])])
        rows.append(["V_n,rb (nV/√Hz)", _nano(book["v_rb"]), _nano(hand.v_rb), ""])
        rows.append(["V_n,be(1) (nV/√Hz)", _nano(book["v_be_own"]), _nano(abs(hand.v_be_own)),
                     _nano(simulated["v_be_own"])])
        rows.append(["V_n,be(2) (nV/√Hz)", _nano(book["v_be_other"]), _nano(abs(hand.v_be_other)),
                     _spread(simulated["v_be_other"], _nano)])
        rows.append(["C", _complex(complex(book["correlation_real"], book["correlation_imag"])),
                     _complex(hand.correlation), _complex(simulated["correlation"])])
        if case.line == "constant":
            rows.append(["output noise from the termination (1e-18 V²/Hz)", f"{book['out_termination'] * 1e18:.3g}",
                         f"{hand.out_termination * 1e18:.3g}", f"{simulated['out_termination'] * 1e18:.3g}"])
        rows.append(["output noise from r_b (1e-18 V²/Hz)", f"{book['out_base'] * 1e18:.3g}",
                     f"{hand.out_base * 1e18:.3g}", f"{simulated['out_base'] * 1e18:.3g}"])
        rows.append(["output noise from shot noise (1e-18 V²/Hz)", f"{book['out_shot'] * 1e18:.3g}",
                     f"{hand.out_shot * 1e18:.3g}", f"{simulated['out_shot'] * 1e18:.3g}"])
        rows.append(["V_n,out (nV/√Hz)", _nano(book["v_out"]), _nano(hand.v_out), _nano(simulated["v_out"])])
        rows.append(["Gmax (dB)", f"{book['gmax_db']:g}", f"{10 * math.log10(hand.gmax):.2f}", ""])
        rows.append(["NF (dB)", f"{book['noise_figure_db']:g}", f"{hand.noise_figure_db:.2f}",
                     f"{simulated['noise_figure_db']:.2f}"])
        out += [list_table(["figure", "Appendix B", "hand model", "ngspice"], rows), ""]

        checks = [("V_n,out", hand.v_out, simulated["v_out"])]
        if case.line == "constant":
            checks.append(("termination noise at a tap", hand.v_tap, simulated["v_tap"]))
        for label, reference, values in checks:
            difference, _ = largest_difference(reference, values)
            verdict = "within" if difference <= TOLERANCE else "outside"
            out += [f"ngspice differs from the hand model by at most {difference * 100:.2g}% on {label}, "
                    f"{verdict} the {TOLERANCE * 100:.0f}% bound.", ""]
    return "\n".join(out)


if __name__ == "__main__":
    inputs.one_line_errors("runtap.analysis.reference")
    if len(sys.argv) == 3 and sys.argv[1] == "decks":
        write_decks(sys.argv[2])
    elif len(sys.argv) == 6 and sys.argv[1] == "report":
        files.write_text(sys.argv[5], report(sys.argv[2], sys.argv[3], sys.argv[4]))
    else:
        sys.exit("usage: python -m runtap.analysis.reference decks FOLDER | report PRINTED DECKS RUNS OUTPUT")
