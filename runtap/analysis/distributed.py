import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from runtap.kit import inputs
from runtap.models import spice
from runtap.kit.rst import list_table

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "reference" / "distributed_amplifier.sp"
EXAMPLE = ROOT / "tests" / "fixtures" / "distributed_amplifier_example.toml"
FIGURES = ("f_cross", "g11_bragg", "g22_bragg", "c22_bragg", "s21_low_db", "f_3db")

# the example's givens, R_i = 0.5/g_m and G_DS = g_m/8
R_I_G_M = 0.5
G_DS_OVER_G_M = 1 / 8


@dataclass(frozen=True)
class Design:
    """degenerated transistor and line of the worked example, SI units"""
    f_bragg: float
    z0: float
    f_t: float
    c_gs_over_c_s: float
    c_gs_tilde: float
    c_gs: float
    alpha: float
    g_m: float
    r_ds: float
    g_m_tilde: float
    r_ds_tilde: float
    r_i: float
    c_s: float
    r_s: float
    l_line: float

    @property
    def c_s_over_c_gs(self):
        return 1 / self.c_gs_over_c_s


def transit_frequency(*, f_bragg: float = 126e9, c_gs_over_c_s: float = 0.5876) -> float:
    """f_T that gives the example's C_gs/C_s = (2 f_Bragg/f_T)^2 - 1"""
    if f_bragg <= 0:
        raise ValueError(f"f_bragg = {f_bragg} Hz: must be above 0")
    if c_gs_over_c_s <= 0:
        raise ValueError(f"c_gs_over_c_s = {c_gs_over_c_s}: must be above 0")
    return 2 * f_bragg / math.sqrt(1 + c_gs_over_c_s)


def design(*, f_bragg: float = 126e9, z0: float = 50.0, f_t: float = 200e9) -> Design:
    """figures of "Distributed amplifier with source degeneration, worked example (Problem 8 of a course
    problem set)", recomputed from its givens without rounding"""
    if f_bragg <= 0:
        raise ValueError(f"f_bragg = {f_bragg} Hz: must be above 0")
    if z0 <= 0:
        raise ValueError(f"z0 = {z0} ohm: must be above 0")
    if f_t <= 0:
        raise ValueError(f"f_t = {f_t} Hz: must be above 0")
    if f_t >= 2 * f_bragg:
        raise ValueError(f"f_t = {f_t} Hz: must be below 2 f_bragg = {2 * f_bragg} Hz, "
                         "or C_gs/C_s = (2 f_bragg/f_t)^2 - 1 is not positive")

    # G11 = G22 at f_bragg
    c_gs_over_c_s = (2 * f_bragg / f_t) ** 2 - 1

    # constant-k line of C~gs
    c_gs_tilde = 1 / (math.pi * z0 * f_bragg)
    l_line = c_gs_tilde * z0**2

    # transistor
    c_gs = c_gs_tilde * (1 + c_gs_over_c_s)
    alpha = 1 / (1 + c_gs_over_c_s)
    g_m = 2 * math.pi * f_t * c_gs
    r_ds = 1 / (G_DS_OVER_G_M * g_m)
    r_i = R_I_G_M / g_m
    c_s = c_gs / c_gs_over_c_s
    r_s = c_gs / (c_s * g_m)
    return Design(f_bragg=f_bragg, z0=z0, f_t=f_t, c_gs_over_c_s=c_gs_over_c_s, c_gs_tilde=c_gs_tilde,
                  c_gs=c_gs, alpha=alpha, g_m=g_m, r_ds=r_ds, g_m_tilde=alpha * g_m, r_ds_tilde=r_ds / alpha,
                  r_i=r_i, c_s=c_s, r_s=r_s, l_line=l_line)


def _check_sections(sections):
    if sections < 1:
        raise ValueError(f"sections = {sections}: at least 1")


def _check_frequency(frequency):
    if np.any(np.asarray(frequency) <= 0):
        raise ValueError(f"frequency = {frequency} Hz: must be above 0")


def gate_attenuation(amplifier: Design, *, frequency: float, c_line: float | None = None) -> float:
    """A_g per section in Np, omega^2 R_i C~gs^2 Z0/2"""
    # the example writes C_gs here, but its 0.1982 needs C~gs
    c_line = amplifier.c_gs_tilde if c_line is None else c_line
    if c_line <= 0:
        raise ValueError(f"c_line = {c_line} F: must be above 0")
    return (2 * math.pi * frequency) ** 2 * amplifier.r_i * c_line**2 * amplifier.z0 / 2


def drain_attenuation(amplifier: Design) -> float:
    """A_D per section in Np, Z0/(2 R~DS)"""
    return amplifier.z0 / (2 * amplifier.r_ds_tilde)


def sections_needed(amplifier: Design, *, f_3db: float) -> float:
    """N whose gate loss alone is 3 dB at f_3db"""
    _check_frequency(f_3db)
    return 3 * math.log(10) / (20 * gate_attenuation(amplifier, frequency=f_3db))


def gate_bandwidth(amplifier: Design, *, sections: int = 2, c_line: float | None = None) -> float:
    """frequency at which the gate loss of the sections reaches 3 dB"""
    _check_sections(sections)

    # the example's printed formula leaves out N, though its 119 GHz includes it
    per_hertz_squared = gate_attenuation(amplifier, frequency=1.0, c_line=c_line)
    return math.sqrt(3 * math.log(10) / (20 * sections * per_hertz_squared))


def s21_low_db(amplifier: Design, *, sections: int = 2) -> float:
    """the example's closed form, g~m N Z0/2 exp(-N A_D)"""
    _check_sections(sections)
    gain = amplifier.g_m_tilde * sections * amplifier.z0 / 2 * math.exp(-sections * drain_attenuation(amplifier))
    return 20 * math.log10(gain)


def s21_lumped_db(amplifier: Design, *, sections: int = 2) -> float:
    """S21 at DC, where the drain line is one node loaded by N exact drain resistances"""
    _check_sections(sections)

    # Norton equivalent of one degenerated transistor at DC
    g_m, r_s, r_ds = amplifier.g_m, amplifier.r_s, amplifier.r_ds
    transconductance = g_m / (1 + g_m * r_s + r_s / r_ds)
    output_resistance = r_ds * (1 + g_m * r_s) + r_s

    gain = sections * transconductance * (amplifier.z0 / 2) / (1 + sections * amplifier.z0 / (2 * output_resistance))
    return 20 * math.log10(gain)


def approximate_conductances(amplifier: Design, *, frequency):
    """the example's G11 = omega^2 C~gs^2 R_i and G22 = G~DS"""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    g11 = omega**2 * amplifier.c_gs_tilde**2 * amplifier.r_i
    return g11, np.full_like(g11, 1 / amplifier.r_ds_tilde)


def _stamp(matrix, a, b, admittance):
    for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
        if row is not None and column is not None:
            matrix[:, row, column] += sign * admittance


def _stamp_transistor(matrix, amplifier, omega, gate, drain, inner, source):
    _stamp(matrix, gate, inner, 1 / amplifier.r_i)
    _stamp(matrix, inner, source, 1j * omega * amplifier.c_gs)
    _stamp(matrix, drain, source, 1 / amplifier.r_ds)
    _stamp(matrix, source, None, 1 / amplifier.r_s + 1j * omega * amplifier.c_s)

    # g_m (V_inner - V_source) flows from drain to source
    matrix[:, drain, inner] += amplifier.g_m
    matrix[:, drain, source] -= amplifier.g_m
    matrix[:, source, inner] -= amplifier.g_m
    matrix[:, source, source] += amplifier.g_m


def admittances(amplifier: Design, *, frequency):
    """exact Y11 and Y22 of the degenerated transistor alone"""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    matrix = np.zeros((omega.size, 4, 4), dtype=complex)
    _stamp_transistor(matrix, amplifier, omega, gate=0, drain=1, inner=2, source=3)

    # eliminate the internal nodes
    ports, inside = matrix[:, :2, :2], matrix[:, 2:, 2:]
    y = ports - matrix[:, :2, 2:] @ np.linalg.solve(inside, matrix[:, 2:, :2])
    return y[:, 0, 0], y[:, 1, 1]


def s21(amplifier: Design, *, frequency, sections: int = 2):
    """exact S21 of the amplifier's nodal model, the circuit of the ngspice deck"""
    _check_sections(sections)
    _check_frequency(frequency)
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))

    # nodes: gate line, drain line, then inner and source of every section
    gate = list(range(sections + 2))
    drain = list(range(sections + 2, 2 * sections + 4))
    inner = [2 * sections + 4 + 2 * index for index in range(sections)]
    source = [node + 1 for node in inner]
    size = 4 * sections + 4
    matrix = np.zeros((omega.size, size, size), dtype=complex)

    # half sections at both ends
    for line in (gate, drain):
        for index in range(sections + 1):
            inductance = amplifier.l_line / 2 if index in (0, sections) else amplifier.l_line
            _stamp(matrix, line[index], line[index + 1], 1 / (1j * omega * inductance))

    # ports and terminations
    for node in (gate[0], gate[-1], drain[0], drain[-1]):
        _stamp(matrix, node, None, 1 / amplifier.z0)

    for index in range(sections):
        _stamp(matrix, drain[index + 1], None, 1j * omega * amplifier.c_gs_tilde)
        _stamp_transistor(matrix, amplifier, omega, gate=gate[index + 1], drain=drain[index + 1],
                          inner=inner[index], source=source[index])

    # 1 V behind port 1
    current = np.zeros((omega.size, size, 1), dtype=complex)
    current[:, gate[0], 0] = 1 / amplifier.z0
    voltage = np.linalg.solve(matrix, current)
    return 2 * voltage[:, drain[-1], 0]


def _first_crossing(function, start, stop, step):
    grid = np.arange(start, stop + step / 2, step)
    values = function(grid)
    changes = np.flatnonzero(np.sign(values[:-1]) * np.sign(values[1:]) <= 0)
    if changes.size == 0:
        raise ValueError(f"no crossing between {start} Hz and {stop} Hz")
    index = changes[0]
    if values[index] == 0:
        return float(grid[index])
    return brentq(lambda frequency: function(np.array([frequency]))[0], grid[index], grid[index + 1], xtol=1.0)


def conductance_crossing(amplifier: Design, *, stop: float = 250e9) -> float:
    """where exact G11 meets exact G22"""
    def difference(frequency):
        y11, y22 = admittances(amplifier, frequency=frequency)
        return y11.real - y22.real
    return _first_crossing(difference, 1e9, stop, 1e9)


def approximate_crossing(amplifier: Design) -> float:
    return math.sqrt(1 / (amplifier.r_ds_tilde * amplifier.r_i)) / (2 * math.pi * amplifier.c_gs_tilde)


def bandwidth(amplifier: Design, *, sections: int = 2, f_low: float = 1e9, stop: float = 250e9) -> float:
    """-3 dB frequency of the exact S21, taken from its value at f_low"""
    reference = 20 * np.log10(abs(s21(amplifier, frequency=f_low, sections=sections)[0]))

    def drop(frequency):
        return 20 * np.log10(np.abs(s21(amplifier, frequency=frequency, sections=sections))) - reference + 3
    return _first_crossing(drop, f_low, stop, 1e9)


def simulate(folder, *, deck=DECK, timeout_s: float = 120) -> dict:
    """figures of the ngspice deck, in SI units and dB"""
    return spice.run(deck, folder, FIGURES, timeout_s=timeout_s)


def tables(folder) -> str:
    """the document's tables, as reStructuredText"""
    example = tomllib.loads(EXAMPLE.read_text())
    printed, simulated = example["design"], example["simulation"]
    amplifier = design()
    sections = 2
    n_exact = sections_needed(amplifier, f_3db=amplifier.f_bragg)
    n_printed_a_g = 3 * math.log(10) / (20 * printed["a_g"])

    recomputed = [
        ["C_gs/C_s", f"{printed['c_gs_over_c_s']}", f"{amplifier.c_gs_over_c_s:.4f}"],
        ["C_s/C_gs", f"{printed['c_s_over_c_gs']}", f"{amplifier.c_s_over_c_gs:.4f}"],
        ["C̃gs = 1/(π Z0 f_Bragg)", f"{printed['c_gs_tilde_ff']} fF", f"{amplifier.c_gs_tilde * 1e15:.2f} fF"],
        ["C_gs", f"{printed['c_gs_ff']} fF", f"{amplifier.c_gs * 1e15:.2f} fF"],
        ["α = 1/(1 + g_m R_s)", f"{printed['alpha']}", f"{amplifier.alpha:.4f}"],
        ["g_m", f"{printed['g_m_s']} S", f"{amplifier.g_m:.5f} S"],
        ["R_DS", f"{printed['r_ds_ohm']} ohm", f"{amplifier.r_ds:.2f} ohm"],
        ["g̃m", f"{printed['g_m_tilde_s']} S", f"{amplifier.g_m_tilde:.5f} S"],
        ["R̃DS", f"{printed['r_ds_tilde_ohm']} ohm", f"{amplifier.r_ds_tilde:.2f} ohm"],
        ["R_i", f"{printed['r_i_ohm']} ohm", f"{amplifier.r_i:.4f} ohm"],
        ["C_s", f"{printed['c_s_ff']} fF", f"{amplifier.c_s * 1e15:.2f} fF"],
        ["R_s", f"{printed['r_s_ohm']} ohm", f"{amplifier.r_s:.4f} ohm"],
        ["L = C̃gs Z0²", "not printed", f"{amplifier.l_line * 1e12:.2f} pH"],
        ["A_g at f_Bragg", f"{printed['a_g']}",
         f"{gate_attenuation(amplifier, frequency=amplifier.f_bragg):.5f}"],
        ["N = 3 ln10/(20 A_g)", f"{printed['sections']}",
         f"{n_exact:.3f} ({n_printed_a_g:.3f} from A_g = {printed['a_g']})"],
        ["N, rounded up", "2", f"{math.ceil(n_exact)}"],
        ["gate f_3dB, N = 2", f"{printed['f_3db_ghz']} GHz",
         f"{gate_bandwidth(amplifier, sections=sections) / 1e9:.2f} GHz "
         f"({gate_bandwidth(amplifier, sections=sections, c_line=50e-15) / 1e9:.2f} GHz with 50 fF)"],
        ["A_D = Z0/(2 R̃DS)", f"{printed['a_d']}", f"{drain_attenuation(amplifier):.5f}"],
        ["S21 = g̃m N Z0/2 exp(-N A_D)", f"{printed['s21_low_db']} dB",
         f"{s21_low_db(amplifier, sections=sections):.3f} dB"],
    ]

    figures = simulate(folder)
    frequency = amplifier.f_bragg
    y11, y22 = admittances(amplifier, frequency=frequency)
    g11_approximate, g22_approximate = approximate_conductances(amplifier, frequency=frequency)
    comparison = [
        ["G11 = G22 crossing", f"{printed['f_bragg_ghz']} GHz", f"{approximate_crossing(amplifier) / 1e9:.2f} GHz",
         f"{conductance_crossing(amplifier) / 1e9:.2f} GHz", f"{figures['f_cross'] / 1e9:.2f} GHz",
         f"{simulated['f_cross_ghz']} GHz"],
        ["G11 at f_Bragg", "not printed", f"{g11_approximate[0] * 1e3:.3f} mS", f"{y11.real[0] * 1e3:.3f} mS",
         f"{figures['g11_bragg'] * 1e3:.3f} mS", "not printed"],
        ["G22 at f_Bragg", "not printed", f"{g22_approximate[0] * 1e3:.3f} mS", f"{y22.real[0] * 1e3:.3f} mS",
         f"{figures['g22_bragg'] * 1e3:.3f} mS", "not printed"],
        ["Im(Y22)/ω at f_Bragg", "not printed", "none",
         f"{y22.imag[0] / (2 * math.pi * frequency) * 1e15:.2f} fF", f"{figures['c22_bragg'] * 1e15:.2f} fF",
         "not printed"],
        ["S21 at 1 GHz", f"{printed['s21_low_db']} dB",
         f"{s21_low_db(amplifier, sections=sections):.3f} dB, "
         f"{s21_lumped_db(amplifier, sections=sections):.3f} dB lumped",
         f"{20 * math.log10(abs(s21(amplifier, frequency=1e9, sections=sections)[0])):.3f} dB",
         f"{figures['s21_low_db']:.3f} dB", "agrees, no figure printed"],
        ["-3 dB frequency", f"{printed['f_3db_ghz']} GHz",
         f"{gate_bandwidth(amplifier, sections=sections) / 1e9:.2f} GHz, gate loss only",
         f"{bandwidth(amplifier, sections=sections) / 1e9:.2f} GHz", f"{figures['f_3db'] / 1e9:.2f} GHz",
         f"{simulated['f_3db_ghz']} GHz"],
    ]

    return "\n\n".join([
        list_table(["figure", "example", "recomputed"], recomputed),
        list_table(["figure", "example's design", "closed form", "numpy nodal model", "ngspice",
                     "example's simulation"], comparison),
    ])


if __name__ == "__main__":
    inputs.one_line_errors("runtap.analysis.distributed")
    print(tables(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "reference" / "distributed"))
