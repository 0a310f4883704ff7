import math
import numbers
from dataclasses import dataclass, field, replace
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq, least_squares

from runtap.kit import inputs, stack

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12
C0 = 1 / math.sqrt(MU0 * EPSILON0)
ETA0 = MU0 * C0

# the kit's files give no loss tangent. This is the upper bound measured on fused
# silica with planar on-wafer lines from 320 MHz to 325 GHz, the nearest published
# mm-wave figure for an oxide (NIST, Measuring the permittivity of fused silica with
# planar on-wafer structures up to 325 GHz, abstract). It is used for oxide and nitride.
LOSS_TANGENT = 0.005
LOSS_TANGENT_SOURCE = ("upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity "
                       "of fused silica with planar on-wafer structures up to 325 GHz, abstract)")

NO_SOLVER = "Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used."

FIT_BAND_HZ = (90e9, 200e9)
# the model is taken over the span of every bench that sweeps the ladders it writes; a frequency outside is
# taken for a slip of units, such as 140 for 140 GHz
BAND_HZ = (0.1e9, 300e9)
# a tangent past 1 would have the oxide conduct more current than it displaces
HIGHEST_TANGENT = 1.0

# the fits weigh L and C this much above R and G, because the null depends on phase
PHASE_WEIGHT = 30
SECTIONS_PER_WAVELENGTH = 40
HIGHEST_HZ = 200e9


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class CrossSection:
    """a strip over a ground plane; heights in m from the ground plane's top"""
    height: float
    thickness: float
    substrate_permittivity: float
    side_permittivity: float
    cover: tuple = ()
    strip_sheet_ohm: float = 0.0
    ground_thickness: float = 0.0
    ground_sheet_ohm: float = 0.0
    loss_tangent: float = LOSS_TANGENT

    def uncovered(self):
        """the same strip with air beside and above it, as Hammerstad and Jensen assume"""
        return replace(self, side_permittivity=1.0, cover=())


def _series_permittivity(layers):
    total = sum(thickness for thickness, _ in layers)
    return total / sum(thickness / permittivity for thickness, permittivity in layers)


@lru_cache(maxsize=None)
def cross_section(kit=stack.KIT, corner="typ", strip="TopMetal2", ground="Metal1"):
    """the ITF stack between a ground metal and a strip metal, and above the strip"""
    top = stack.conductor(strip, kit, corner)
    bottom = stack.conductor(ground, kit, corner)
    floor = bottom.bottom_um + bottom.thickness_um
    ceiling = top.bottom_um + top.thickness_um
    below, beside, above = [], [], []
    for item in stack.metal_stack(kit, corner):
        if not isinstance(item, stack.Dielectric):
            continue
        low, high = item.bottom_um, item.bottom_um + item.thickness_um
        for group, start, end in ((below, floor, top.bottom_um), (beside, top.bottom_um, ceiling),
                                  (above, ceiling, math.inf)):
            overlap = min(high, end) - max(low, start)
            if overlap > 1e-9:
                group.append((overlap, item.permittivity, max(low, start) - start))
    if not below or not beside:
        raise stack.KitError(f"no dielectric between {ground} and {strip} in the ITF of kit {kit!r}")
    cover = tuple((offset * stack.MICRON, thickness * stack.MICRON, permittivity)
                  for thickness, permittivity, offset in sorted(above, key=lambda item: item[2])
                  if permittivity != 1.0)
    return CrossSection(
        height=(top.bottom_um - floor) * stack.MICRON,
        thickness=top.thickness_um * stack.MICRON,
        substrate_permittivity=_series_permittivity([(t, e) for t, e, _ in below]),
        side_permittivity=sum(t * e for t, e, _ in beside) / sum(t for t, _, _ in beside),
        cover=cover,
        strip_sheet_ohm=top.sheet_ohm,
        ground_thickness=bottom.thickness_um * stack.MICRON,
        ground_sheet_ohm=bottom.sheet_ohm,
    )


# quasi-static line, Hammerstad and Jensen, Accurate Models for Microstrip
# Computer-Aided Design (1980), the sections on impedance, effective dielectric
# constant and strip thickness

def _air_impedance(u):
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))


def _effective_permittivity(u, permittivity):
    a = 1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((permittivity - 0.9) / (permittivity + 3)) ** 0.053
    return (permittivity + 1) / 2 + (permittivity - 1) / 2 * (1 + 10 / u) ** (-a * b)


def _widened(u, t, permittivity):
    """normalised widths in air and on the substrate for a strip of normalised thickness t"""
    if t <= 0:
        return u, u
    air = t / math.pi * math.log(1 + 4 * math.e / (t / math.tanh(math.sqrt(6.517 * u)) ** 2))
    substrate = 0.5 * (1 + 1 / math.cosh(math.sqrt(permittivity - 1))) * air
    return u + air, u + substrate


def _check_width(width, section):
    if isinstance(width, bool) or not isinstance(width, numbers.Real) or not math.isfinite(width) or width <= 0:
        raise ModelError(f"width {width!r} m must be a positive number")
    u = width / section.height
    if not 0.01 <= u <= 100:
        raise ModelError(f"width {width:.3e} m gives W/h = {u:.3g}, outside 0.01 to 100 where the model holds")
    return u


def _check_frequency(frequency):
    value = inputs.number("frequency", frequency, "Hz", ModelError)
    low, high = BAND_HZ
    if not low <= value <= high:
        raise ModelError(f"frequency {value:g} Hz is outside the line model's {low / 1e9:g} to {high / 1e9:g} GHz")
    return value


def _check_tangent(tangent):
    value = inputs.number("loss tangent", tangent, "", ModelError)
    if not 0 <= value <= HIGHEST_TANGENT:
        raise ModelError(f"loss tangent {value:g} is outside 0 to {HIGHEST_TANGENT:g}")
    return value


def inductance_air(width, section, thickness=None, height=None):
    """external inductance per metre of the strip in air"""
    height = section.height if height is None else height
    thickness = section.thickness if thickness is None else thickness
    u = width / height
    wide, _ = _widened(u, thickness / height, section.substrate_permittivity)
    return _air_impedance(wide) / C0


@dataclass(frozen=True)
class QuasiStatic:
    impedance: float
    permittivity: float
    capacitance_air: float
    dielectric_fraction: float


def quasi_static(width, section):
    """Z0 and effective permittivity at DC; the cover part is a partial-capacitance
    correction added to the uncovered thick strip"""
    u = _check_width(width, section)
    h, er = section.height, section.substrate_permittivity
    wide_air, wide_substrate = _widened(u, section.thickness / h, er)
    permittivity = _effective_permittivity(wide_substrate, er) * (
        _air_impedance(wide_air) / _air_impedance(wide_substrate)) ** 2
    capacitance_air = 1 / (C0 * _air_impedance(wide_air))

    # cover correction. The thick strip's extra air capacitance over a thin strip's
    # lies beside the strip and takes the side dielectric. Above the strip's top,
    # the thin strip's upper share takes the layers there, each weighted by the
    # embedded-microstrip exponential exp(-2 z / h) (Brooks, Signal Integrity Issues
    # and Printed Circuit Board Design, the section on embedded microstrip), which
    # this layered sum reduces to for one cover of the substrate's permittivity.
    thin = 1 / (C0 * _air_impedance(u))
    upper = 1 - (_effective_permittivity(u, er) - 1) / (er - 1)
    top = sum((permittivity_layer - 1) * (math.exp(-2 * start / h) - math.exp(-2 * (start + thickness) / h))
              for start, thickness, permittivity_layer in section.cover)
    side = (section.side_permittivity - 1) * (capacitance_air - thin)
    permittivity += (side + top * upper * thin) / capacitance_air

    return QuasiStatic(impedance=_air_impedance(wide_air) / math.sqrt(permittivity), permittivity=permittivity,
                       capacitance_air=capacitance_air,
                       dielectric_fraction=(permittivity - 1) / (er - 1))


def dispersed_permittivity(width, section, frequency, static=None):
    """Kirschning and Jansen, Accurate model for effective dielectric constant of
    microstrip with validity up to millimetre-wave frequencies (1982), with the
    covered static value in place of the uncovered one"""
    frequency = _check_frequency(frequency)
    static = static or quasi_static(width, section)
    u = width / section.height
    er = section.substrate_permittivity
    fn = frequency * section.height * 1e-6
    p1 = 0.27488 + (0.6315 + 0.525 / (1 + 0.0157 * fn) ** 20) * u - 0.065683 * math.exp(-8.7513 * u)
    p2 = 0.33622 * (1 - math.exp(-0.03442 * er))
    p3 = 0.0363 * math.exp(-4.6 * u) * (1 - math.exp(-(fn / 38.7) ** 4.97))
    p4 = 1 + 2.751 * (1 - math.exp(-(er / 15.916) ** 8))
    p = p1 * p2 * ((0.1844 + p3 * p4) * fn) ** 1.5763
    return er - (er - static.permittivity) / (1 + p)


def _surface_impedance(sheet_ohm, thickness, frequency, sides):
    """surface impedance of a metal of the given thickness carrying current on one or both faces"""
    conductivity = 1 / (sheet_ohm * thickness)
    depth = 1 / math.sqrt(math.pi * frequency * MU0 * conductivity)
    k = (1 + 1j) / depth
    return k / conductivity / np.tanh(k * thickness / sides)


def _wheeler_factors(width, section):
    """(1/mu0) dL/dn for the strip's and the ground's surfaces, Wheeler's incremental inductance rule"""
    step = 1e-4 * section.height
    base = inductance_air(width, section)
    strip = inductance_air(width - 2 * step, section, section.thickness - 2 * step, section.height + step)
    ground = inductance_air(width, section, height=section.height + step)
    return (strip - base) / step / MU0, (ground - base) / step / MU0


@dataclass(frozen=True)
class Line:
    """per-metre parameters of one line at one frequency"""
    frequency: float
    resistance: float
    inductance: float
    conductance: float
    capacitance: float

    @property
    def series(self):
        return self.resistance + 2j * math.pi * self.frequency * self.inductance

    @property
    def shunt(self):
        return self.conductance + 2j * math.pi * self.frequency * self.capacitance

    @property
    def impedance(self):
        return np.sqrt(self.series / self.shunt)

    @property
    def propagation(self):
        return np.sqrt(self.series * self.shunt)

    @property
    def permittivity(self):
        return (self.propagation.imag * C0 / (2 * math.pi * self.frequency)) ** 2

    def abcd(self, length):
        gl = self.propagation * length
        z = self.impedance
        return np.array([[np.cosh(gl), z * np.sinh(gl)], [np.sinh(gl) / z, np.cosh(gl)]])


def line(width, frequency, section=None, tangent=None):
    """R, L, G and C per metre of a strip of the given width (m) at one frequency (Hz)"""
    section = section or cross_section()
    frequency = _check_frequency(frequency)
    tangent = _check_tangent(section.loss_tangent if tangent is None else tangent)
    static = quasi_static(width, section)
    permittivity = dispersed_permittivity(width, section, frequency, static)

    # impedance dispersion as Hammerstad and Jensen give it, from the dispersed permittivity
    impedance = static.impedance * math.sqrt(static.permittivity / permittivity) * (
        (permittivity - 1) / (static.permittivity - 1))
    omega = 2 * math.pi * frequency
    strip, ground = _wheeler_factors(width, section)
    internal = (_surface_impedance(section.strip_sheet_ohm, section.thickness, frequency, 2) * strip
                + _surface_impedance(section.ground_sheet_ohm, section.ground_thickness, frequency, 1) * ground)
    capacitance = math.sqrt(permittivity) / (C0 * impedance)

    # the dielectric's share of C, as (eeff - 1) / (er - 1) fills it
    dielectric = capacitance / permittivity * (permittivity - 1) * section.substrate_permittivity / (
        section.substrate_permittivity - 1)
    return Line(frequency=frequency,
                resistance=float(internal.real),
                inductance=impedance * math.sqrt(permittivity) / C0 + float(internal.imag) / omega,
                conductance=omega * tangent * dielectric,
                capacitance=capacitance)


def width_for(impedance, frequency=140e9, section=None):
    """the width in m whose |Z0| at the frequency is the given impedance"""
    section = section or cross_section()
    frequency = _check_frequency(frequency)
    impedance = inputs.number("impedance", impedance, "ohm", ModelError)

    # the range stops at 125 ohm because the narrowest width searched, 0.02 h, gives only 127.8 ohm at 300 GHz
    if not 10 <= impedance <= 125:
        raise ModelError(f"impedance {impedance!r} ohm is outside 10 to 125 ohm")

    def error(width):
        return abs(line(width, frequency, section).impedance) - impedance

    low, high = 0.02 * section.height, 50 * section.height
    if error(low) * error(high) > 0:
        raise ModelError(f"no width from {low:.3e} to {high:.3e} m gives {impedance:g} ohm at {frequency / 1e9:g} GHz")
    return brentq(error, low, high, xtol=1e-12)


def guided_wavelength(width, frequency, section=None):
    return 2 * math.pi / line(width, frequency, section).propagation.imag


# discontinuities

@dataclass(frozen=True)
class Bend:
    """a right-angle bend as a tee of two series inductors and a shunt capacitor"""
    inductance: float
    capacitance: float

    def abcd(self, frequency):
        omega = 2 * math.pi * frequency
        series = np.array([[1, 1j * omega * self.inductance], [0, 1]])
        shunt = np.array([[1, 0], [1j * omega * self.capacitance, 1]])
        return series @ shunt @ series


def bend(width, section=None):
    """unmitred right-angle bend after Kirschning, Jansen and Koster, Measurement and
    computer-aided modeling of microstrip discontinuities by an improved resonator
    method (1983); C in pF per m of width, L in nH per m of height. The substrate
    permittivity stands for the covered stack. Its reference planes are the edges of
    the corner square, so each arm's line ends half a width short of the centreline corner."""
    section = section or cross_section()
    u = _check_width(width, section)
    if not 0.2 <= u <= 6:
        raise ModelError(f"bend of W/h = {u:.3g} is outside the model's 0.2 to 6")
    er = section.substrate_permittivity
    capacitance = width * ((10.35 * er + 2.5) * u + (2.6 * er + 5.64)) * 1e-12
    inductance = 220 * section.height * (1 - 1.35 * math.exp(-0.18 * u ** 1.39)) * 1e-9
    return Bend(inductance=inductance, capacitance=capacitance)


def open_end(width, frequency=140e9, section=None):
    """the length in m by which an open end lengthens its line, Kirschning, Jansen and
    Koster, Accurate model for open end effect of microstrip lines (1981)"""
    section = section or cross_section()
    u = _check_width(width, section)
    frequency = _check_frequency(frequency)
    er = section.substrate_permittivity
    permittivity = dispersed_permittivity(width, section, frequency)
    q6 = permittivity ** 0.81
    q7 = u ** 0.8544
    q1 = 0.434907 * (q6 + 0.26) / (q6 - 0.189) * (q7 + 0.236) / (q7 + 0.87)
    q2 = 1 + u ** 0.371 / (2.358 * er + 1)
    q3 = 1 + 0.5274 * math.atan(0.084 * u ** (1.9413 / q2)) / permittivity ** 0.9236
    q4 = 1 + 0.0377 * math.atan(0.067 * u ** 1.456) * (6 - 5 * math.exp(0.036 * (1 - er)))
    q5 = 1 - 0.218 * math.exp(-7.5 * u)
    return section.height * q1 * q3 * q5 / q4


@dataclass(frozen=True)
class Tee:
    """a T-junction: lines of the given lengths from each port to the junction's
    reference planes, turns ratios squared of the main arms, and the shunt susceptance"""
    lengths: tuple
    ratios: tuple
    susceptance: float

    def scattering(self, reference=50.0):
        """S at the reference planes: each main arm through its transformer to one node with the susceptance"""
        scale = np.array([1 / math.sqrt(self.ratios[0]), 1 / math.sqrt(self.ratios[1]), 1.0])
        impedance = np.outer(scale, scale) / (1j * self.susceptance)
        identity = np.eye(3)
        return (impedance - reference * identity) @ np.linalg.inv(impedance + reference * identity)


def tee(main_a, main_b, side, frequency, section=None):
    """Hammerstad, Computer-aided design of microstrip couplers with accurate
    discontinuity models (1981), the T-junction"""
    section = section or cross_section()
    h, er = section.height, section.substrate_permittivity
    lines = [line(width, frequency, section) for width in (main_a, main_b, side)]
    impedances = [abs(item.impedance) for item in lines]
    permittivities = [item.permittivity for item in lines]
    za, zb, z2 = impedances
    plate = [ETA0 / z * h / math.sqrt(e) for z, e in zip(impedances, permittivities)]
    cutoff_a, cutoff_b = 0.4e6 * za / h, 0.4e6 * zb / h
    wavelength_a, wavelength_b = (C0 / math.sqrt(e) / frequency for e in permittivities[:2])
    shift_a = 0.055 * plate[2] * za / z2 * (1 - 2 * za / z2 * (frequency / cutoff_a) ** 2)
    shift_b = 0.055 * plate[2] * zb / z2 * (1 - 2 * zb / z2 * (frequency / cutoff_b) ** 2)
    r = math.sqrt(za * zb) / z2
    q = frequency ** 2 / (cutoff_a * cutoff_b)
    shift_side = math.sqrt(plate[0] * plate[1]) * (
        0.5 - r * (0.05 + 0.7 * math.exp(-1.6 * r) + 0.25 * r * q - 0.17 * math.log(r)))
    ratio_a = 1 - math.pi * (frequency / cutoff_a) ** 2 * ((za / z2) ** 2 / 12 + (0.5 - shift_side / plate[0]) ** 2)
    ratio_b = 1 - math.pi * (frequency / cutoff_b) ** 2 * ((zb / z2) ** 2 / 12 + (0.5 - shift_side / plate[1]) ** 2)
    susceptance = (5.5 * math.sqrt(plate[0] * plate[1] / (wavelength_a * wavelength_b)) * (er + 2) / er / z2
                   / math.sqrt(ratio_a * ratio_b) * math.sqrt(shift_a * shift_b) / plate[2]
                   * (1 + 0.9 * math.log(r) + 4.5 * r * q - 4.4 * math.exp(-1.3 * r) - 20 * (z2 / ETA0) ** 2))
    lengths = (0.5 * side - shift_a, 0.5 * side - shift_b, 0.5 * max(main_a, main_b) - shift_side)
    return Tee(lengths=lengths, ratios=(ratio_a, ratio_b), susceptance=susceptance)


# emission to ngspice

@dataclass(frozen=True)
class Ladder:
    """per-metre elements: series R and L with a parallel R-L skin branch, shunt C with a series R-C loss branch"""
    width: float
    resistance: float
    inductance: float
    skin_resistance: float
    skin_inductance: float
    capacitance: float
    loss_resistance: float
    loss_capacitance: float
    fit_errors: tuple = field(default=(), compare=False)

    def line(self, frequency):
        omega = 2 * math.pi * frequency
        skin = 1 / (1 / self.skin_resistance + 1 / (1j * omega * self.skin_inductance))
        series = self.resistance + 1j * omega * self.inductance + skin
        shunt = 1j * omega * self.capacitance + 1 / (self.loss_resistance + 1 / (1j * omega * self.loss_capacitance))
        return Line(frequency, series.real, series.imag / omega, shunt.real, shunt.imag / omega)


def _band(points=23):
    return np.linspace(FIT_BAND_HZ[0], FIT_BAND_HZ[1], points)


# the fits' Gauss-Newton finish; it ends within a few steps, and a larger last step is an error
POLISH_STEPS = 30
POLISH_TOLERANCE = 1e-13


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting in plain floats"""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        if rows[column][column] == 0:
            raise ModelError("the ladder fit's normal equations are singular")
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = math.fsum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def polish(model, targets, values, steps=POLISH_STEPS, tolerance=POLISH_TOLERANCE):
    """Gauss-Newton steps on the fit's relative errors, from least_squares' result to the point where
    the gradient vanishes. least_squares stops on a change of its cost, which leaves the flat direction
    of the skin branch undecided in the seventh digit and lets each machine's BLAS kernels pick a
    different point. These steps use plain floats and exactly rounded sums, so the point that they
    reach depends on no library's kernels. model(values, omega) gives the complex value and its
    derivatives by the log-values."""
    values = [float(value) for value in values]
    for _ in range(steps):
        rows, errors = [], []
        for omega, target in targets:
            value, derivatives = model(values, omega)
            rows.append([item.real / target.real for item in derivatives])
            errors.append((value.real - target.real) / target.real)
            rows.append([PHASE_WEIGHT * item.imag / target.imag for item in derivatives])
            errors.append(PHASE_WEIGHT * (value.imag - target.imag) / target.imag)
        count = len(values)
        normal = [[math.fsum(row[a] * row[b] for row in rows) for b in range(count)] for a in range(count)]
        gradient = [math.fsum(row[a] * error for row, error in zip(rows, errors)) for a in range(count)]
        change = _solve(normal, gradient)
        values = [value - step for value, step in zip(values, change)]
        if not all(math.isfinite(value) for value in values):
            raise ModelError("the ladder fit left the finite numbers")
        if max(abs(step) for step in change) < tolerance:
            return values
    raise ModelError(f"the ladder fit did not settle in {steps} Gauss-Newton steps")


def _series_model(values, omega):
    r, l, rs, ls = (math.exp(value) for value in values)
    inductive = 1j * omega * ls
    denominator = (rs + inductive) ** 2
    value = r + 1j * omega * l + rs * inductive / (rs + inductive)
    return value, (complex(r), 1j * omega * l, rs * inductive * inductive / denominator,
                   rs * rs * inductive / denominator)


def _shunt_model(values, omega):
    c, rg, cg = (math.exp(value) for value in values)
    capacitive = 1j * omega * cg
    denominator = (1 + capacitive * rg) ** 2
    value = 1j * omega * c + capacitive / (1 + capacitive * rg)
    return value, (1j * omega * c, -capacitive * capacitive * rg / denominator, capacitive / denominator)


@lru_cache(maxsize=None)
def ladder(width, section=None, tangent=None):
    """per-metre ladder elements fitted to the model's R, L, G and C from 90 to 200 GHz"""
    section = section or cross_section()
    frequencies = _band()
    target = [line(width, frequency, section, tangent) for frequency in frequencies]
    omega = 2 * math.pi * frequencies
    series = np.array([item.series for item in target])
    shunt = np.array([item.shunt for item in target])

    # series: R + jwL + (Rs || jwLs), fitted on log-values so that every element stays positive
    def series_error(values):
        r, l, rs, ls = np.exp(values)
        model = r + 1j * omega * l + 1 / (1 / rs + 1 / (1j * omega * ls))
        return np.concatenate([(model.real - series.real) / series.real,
                               PHASE_WEIGHT * (model.imag - series.imag) / series.imag])

    middle = target[len(target) // 2]
    start = np.log([0.3 * middle.resistance, middle.inductance, 3 * middle.resistance,
                    middle.resistance / (2 * math.pi * 140e9)])
    fitted_series = least_squares(series_error, start, xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    series_values = polish(_series_model, [(float(w), complex(z)) for w, z in zip(omega, series)],
                           fitted_series.x)

    # shunt: jwC + 1/(Rg + 1/(jwCg)); with no dielectric loss the branch is left out
    if not any(item.conductance > 0 for item in target):
        c = float(np.mean(shunt.imag / omega))
        shunt_values = (c, math.inf, 1e-30)
    else:
        def shunt_error(values):
            c, rg, cg = np.exp(values)
            model = 1j * omega * c + 1 / (rg + 1 / (1j * omega * cg))
            return np.concatenate([(model.real - shunt.real) / shunt.real,
                                   PHASE_WEIGHT * (model.imag - shunt.imag) / shunt.imag])

        conductance = middle.conductance
        start = np.log([middle.capacitance, 0.5 / conductance, 2 * conductance / (2 * math.pi * 140e9)])
        fitted_shunt = least_squares(shunt_error, start, xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=20000)
        shunt_values = [math.exp(value) for value in
                        polish(_shunt_model, [(float(w), complex(y)) for w, y in zip(omega, shunt)], fitted_shunt.x)]

    r, l, rs, ls = (math.exp(value) for value in series_values)
    c, rg, cg = shunt_values
    elements = Ladder(width, r, l, rs, ls, c, rg, cg)
    fitted = [elements.line(frequency) for frequency in frequencies]
    errors = tuple(max(abs(getattr(a, name) / getattr(b, name) - 1) if getattr(b, name) else 0.0
                       for a, b in zip(fitted, target))
                   for name in ("resistance", "inductance", "conductance", "capacitance"))
    return Ladder(width, r, l, rs, ls, c, rg, cg, fit_errors=errors)


def sections(length, width, section=None, per_wavelength=SECTIONS_PER_WAVELENGTH):
    wavelength = guided_wavelength(width, HIGHEST_HZ, section)
    return max(2, math.ceil(per_wavelength * length / wavelength - 1e-9))


def _value(number):
    return f"{number:.6e}"


def subcircuit(name, width, length, section=None, count=None, tangent=None):
    """an RLGC ladder of T-sections between ports a and b, with ground g"""
    section = section or cross_section()
    inputs.name("subcircuit name", name, ModelError)
    length = inputs.number(f"line {name}: length", length, "m", ModelError)
    longest = inputs.LONGEST_UM * stack.MICRON
    if not 0 < length <= longest:
        raise ModelError(f"line {name}: length {length:g} m must be above 0 and at most {longest:g} m")
    least = sections(length, width, section)
    count = least if count is None else inputs.whole(f"line {name}: section count", count, ModelError)
    if count < least:
        raise ModelError(f"line {name}: {count} sections are fewer than the {least} that "
                         f"{SECTIONS_PER_WAVELENGTH} per wavelength at {HIGHEST_HZ / 1e9:g} GHz need")
    elements = ladder(width, section, tangent)
    piece = length / count
    lines = [f".subckt {name} a b g",
             f"* {width * 1e6:.3f} um x {length * 1e6:.3f} um, {count} sections; R, L, G and C fitted within "
             + ", ".join(f"{100 * error:.2f}" for error in elements.fit_errors)
             + f" % from {FIT_BAND_HZ[0] / 1e9:g} to {FIT_BAND_HZ[1] / 1e9:g} GHz",
             f"* loss tangent {section.loss_tangent if tangent is None else tangent:g}: {LOSS_TANGENT_SOURCE}",
             f"* {NO_SOLVER}"]
    nodes = ["a"] + [f"n{index}" for index in range(1, count)] + ["b"]

    def series(label, left, right, scale):
        middle, inner = f"{label}_m", f"{label}_s"
        return [f"r{label} {left} {middle} {_value(elements.resistance * piece * scale)}",
                f"l{label} {middle} {inner} {_value(elements.inductance * piece * scale)}",
                f"r{label}s {inner} {right} {_value(elements.skin_resistance * piece * scale)}",
                f"l{label}s {inner} {right} {_value(elements.skin_inductance * piece * scale)}"]

    for index in range(count):
        centre = f"c{index}"
        lines += series(f"{index}a", nodes[index], centre, 0.5)
        lines += series(f"{index}b", centre, nodes[index + 1], 0.5)
        lines.append(f"c{index} {centre} g {_value(elements.capacitance * piece)}")
        if math.isfinite(elements.loss_resistance):
            lines.append(f"r{index}g {centre} {centre}_g {_value(elements.loss_resistance / piece)}")
            lines.append(f"c{index}g {centre}_g g {_value(elements.loss_capacitance * piece)}")
    lines += [".ends", ""]
    return "\n".join(lines)


def scattering(abcd, reference=50.0):
    (a, b), (c, d) = abcd
    denominator = a + b / reference + c * reference + d
    return {"s11": (a + b / reference - c * reference - d) / denominator,
            "s21": 2 / denominator,
            "s12": 2 * (a * d - b * c) / denominator,
            "s22": (-a + b / reference - c * reference + d) / denominator}
