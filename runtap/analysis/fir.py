from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
REFERENCE_KELVIN = 290.0
LINES = ("constant", "scaled")


class AnalysisError(ValueError):
    pass


def _positive(name, value):
    if not np.all(np.isfinite(value)) or np.any(np.asarray(value) <= 0):
        raise AnalysisError(f"{name} = {value}: must be positive and finite")


def _taps(taps):
    if isinstance(taps, bool) or not isinstance(taps, (int, np.integer)) or taps < 2:
        raise AnalysisError(f"taps = {taps}: a whole number of at least 2")


def _line(line):
    if line not in LINES:
        raise AnalysisError(f"line = {line!r}: one of {', '.join(LINES)}")


def fir_response(frequency, taps=4, f0=140e9, gain=1.0):
    """H(f) of equation (4.1) with a tap delay of one period at f0 (theta = 2 pi)"""
    _taps(taps)
    _positive("f0", f0)
    frequency = np.asarray(frequency, dtype=float)
    _positive("frequency", frequency)
    x = np.pi * frequency / f0
    numerator, denominator = np.sin(taps * x), np.sin(x)
    # the ratio tends to +-N where both sines vanish, at every multiple of f0
    at_pole = np.abs(denominator) < 1e-12
    ratio = np.where(at_pole, taps * np.cos(taps * x) / np.cos(x),
                     numerator / np.where(at_pole, 1.0, denominator))
    return gain * ratio * np.exp(-1j * x * (taps - 1))


def nulls(taps, f0, highest):
    """the nulls k/N f0 of equation (4.1) up to a frequency, k not a multiple of N"""
    _taps(taps)
    _positive("f0", f0)
    _positive("highest", highest)
    count = int(np.floor(highest / f0 * taps + 1e-9))
    return [k * f0 / taps for k in range(1, count + 1) if k % taps]


def image_null(taps, f0):
    """the low-side null (N - 1)/N f0, where the image is placed"""
    _taps(taps)
    _positive("f0", f0)
    return (taps - 1) * f0 / taps


@dataclass(frozen=True)
class LineSolution:
    """tap 1 and section 1 at the source; section k runs from tap k to tap k + 1"""

    frequency: float
    source_resistance: float
    tap_voltages: np.ndarray
    section_in: np.ndarray
    section_out: np.ndarray
    tap_loads: np.ndarray


def solve_line(frequency, impedances, loads, source_resistance, termination, f0=140e9):
    """tap voltages per volt of source EMF on a lossless line of sections one wavelength at f0"""
    _positive("frequency", frequency)
    _positive("f0", f0)
    _positive("source_resistance", source_resistance)
    impedances = np.asarray(impedances, dtype=float)
    _positive("section impedance", impedances)
    taps = len(impedances) + 1
    loads = np.broadcast_to(np.asarray(loads, dtype=complex), (taps,))
    if np.any(loads.real <= 0):
        raise AnalysisError(f"tap loads {loads}: need a positive real part")
    if termination is not None:
        _positive("termination", termination)
    theta = 2 * np.pi * frequency / f0
    cosine, sine = np.cos(theta), np.sin(theta)

    # from the far end toward the source
    voltage = 1.0 + 0j
    current = voltage / loads[-1] + (voltage / termination if termination is not None else 0)
    voltages, section_in, section_out = [voltage], [], []
    for k in range(taps - 2, -1, -1):
        z = impedances[k]
        section_out.append(voltage / current)
        voltage, current = (cosine * voltage + 1j * z * sine * current,
                            1j * sine / z * voltage + cosine * current)
        section_in.append(voltage / current)
        current = current + voltage / loads[k]
        voltages.append(voltage)
    source = voltage + current * source_resistance
    return LineSolution(frequency, source_resistance, np.array(voltages[::-1]) / source,
                        np.array(section_in[::-1]), np.array(section_out[::-1]), np.array(loads))


def constant_line(frequency, m, taps=4, z0=50.0, f0=140e9):
    """the delay line of Fig. 4-3: sections of Z0, taps loaded by M Z0, terminated in Z0, fed from M Z0/(M + N)"""
    _taps(taps)
    _positive("m", m)
    _positive("z0", z0)
    return solve_line(frequency, [z0] * (taps - 1), m * z0, m * z0 / (m + taps), z0, f0)


def scaled_line(frequency, taps=4, z0=50.0, f0=140e9):
    """the delay line of Fig. 4-6(b) and Fig. 4-7: section k from the far end is Z0/k, taps loaded by Z0, no termination"""
    _taps(taps)
    _positive("z0", z0)
    impedances = [z0 / (taps - k) for k in range(1, taps)]
    return solve_line(frequency, impedances, z0, z0 / taps, None, f0)


def _fraction(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not np.isfinite(value) \
            or abs(value) >= 0.5:
        raise AnalysisError(f"{name} = {value!r}: a finite fraction of a section's length under 0.5")


def _weights(weights, taps):
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (taps,):
        raise AnalysisError(f"weights {weights.tolist()}: one for each of {taps} taps")
    _positive("weights", weights)
    return weights


def delayed_voltages(frequency, m, delay=0.0, loads=None, taps=4, z0=50.0, f0=140e9):
    """tap voltages of the constant-Z0 line with every section's electrical length changed by the
    fraction delay; loads, one per tap, replace M Z0"""
    _taps(taps)
    _positive("m", m)
    _fraction("delay", delay)
    loads = m * z0 if loads is None else loads
    return solve_line(frequency, [z0] * (taps - 1), loads, m * z0 / (m + taps), z0, f0 / (1 + delay)).tap_voltages


def null_weights(m, leading=(4.0, 3.0), taps=4, z0=50.0, f0=140e9):
    """real weights that null the image on the lossless constant-Z0 line, the leading ones as given and
    the last two solved"""
    _taps(taps)
    leading = np.asarray(leading, dtype=float)
    if leading.shape != (taps - 2,):
        raise AnalysisError(f"leading weights {leading.tolist()}: {taps - 2} for {taps} taps")
    _positive("leading weights", leading)
    voltages = delayed_voltages(image_null(taps, f0), m, taps=taps, z0=z0, f0=f0)
    residual = leading @ voltages[:-2]
    matrix = np.array([voltages[-2:].real, voltages[-2:].imag])
    last = np.linalg.solve(matrix, -np.array([residual.real, residual.imag]))
    weights = np.concatenate([leading, last])
    if np.any(weights <= 0):
        raise AnalysisError(f"the null needs weights {weights.tolist()}, not all positive")
    return weights


def delay_rejection_db(weights, m, image_delay=0.0, signal_delay=0.0, loads=None, z0=50.0, f0=140e9):
    """S21 at f0 over S21 at the image, in dB, of real weights on the lossless constant-Z0 line, with
    every section's electrical length changed by a fraction at the image and at f0"""
    weights = _weights(weights, len(np.atleast_1d(weights)))
    taps = len(weights)
    image = image_null(taps, f0)
    signal = weights @ delayed_voltages(f0, m, signal_delay, loads, taps, z0, f0)
    rejected = weights @ delayed_voltages(image, m, image_delay, loads, taps, z0, f0)
    return 20 * np.log10(abs(signal) / max(abs(rejected), 1e-15))


def delay_gain_db(weights, m, signal_delay, z0=50.0, f0=140e9):
    """the change of S21 at f0, in dB, when every section's electrical length there changes by a fraction"""
    weights = _weights(weights, len(np.atleast_1d(weights)))
    taps = len(weights)
    moved = weights @ delayed_voltages(f0, m, signal_delay, None, taps, z0, f0)
    nominal = weights @ delayed_voltages(f0, m, 0.0, None, taps, z0, f0)
    return 20 * np.log10(abs(moved) / abs(nominal))


def recentred_weights(weights, m, image_delay, z0=50.0, f0=140e9):
    """the weights after the least relative change that nulls the image again under a delay error"""
    weights = _weights(weights, len(np.atleast_1d(weights)))
    taps = len(weights)
    voltages = delayed_voltages(image_null(taps, f0), m, image_delay, None, taps, z0, f0)
    terms = weights * voltages
    matrix = np.array([terms.real, terms.imag])
    residual = terms.sum()
    change = np.linalg.lstsq(matrix, -np.array([residual.real, residual.imag]), rcond=None)[0]
    return weights * (1 + change)


def filter_gain(solution, gmax):
    """transducer gain of the filter with identical ideal W-amps of power gain Gmax and lossless combiners"""
    _positive("gmax", gmax)
    taps = len(solution.tap_voltages)
    received = np.sqrt((1 / solution.tap_loads).real) * solution.tap_voltages
    return 4 * solution.source_resistance * gmax * abs(received.sum()) ** 2 / taps


def transducer_gain(m, taps, gmax):
    """equation (4.2) for the constant-Z0 line"""
    _taps(taps)
    _positive("m", m)
    _positive("gmax", gmax)
    return taps / (m + taps) * gmax


def constant_line_closed_form(m):
    """tap voltages at the null of a 4-tap constant-Z0 line, equations (4.3) to (4.6), tap 1 at the source

    The dissertation counts its taps from the termination, so its V4 is tap 1 here.
    """
    _positive("m", m)
    v1 = -1j / ((m + (m + 5) / m + (m + 1) / m + (m + 5) * (m ** 2 + 1) * (m + 1) / m ** 3) / (m + 4))
    v2 = -1 / ((m ** 2 + m + 1) / ((m + 4) * (m + 1))
               + (m + 5) / (m + 4) * (m ** 3 + 2 * m ** 2 + m + 1) / (m ** 2 * (m + 1)))
    v3 = 1j / ((m + 5) / (m + 4) * (m ** 3 + 2 * m ** 2 + m + 1) / (m * (m ** 2 + m + 1)) + m / (m + 4))
    v4 = 1 / ((m + 5) / (m + 4) + m ** 2 * (m ** 2 + m + 1) / ((m + 4) * (m ** 3 + 2 * m ** 2 + m + 1)))
    return np.array([v4, v3, v2, v1])


def constant_line_impedances(m):
    """Fig. 4-4(b) in units of Z0 as {(section, 'f0' or 'null'): (in, out)}, sections counted from the termination"""
    _positive("m", m)
    table = {}
    for k in (1, 2, 3):
        table[(k, "f0")] = (m / (m + k), m / (m + k))
    table[(1, "null")] = ((m + 1) / m, m / (m + 1))
    table[(2, "null")] = ((m ** 2 + m + 1) / (m * (m + 1)), m * (m + 1) / (m ** 2 + m + 1))
    table[(3, "null")] = ((m ** 3 + 2 * m ** 2 + m + 1) / (m * (m ** 2 + m + 1)),
                          m * (m ** 2 + m + 1) / (m ** 3 + 2 * m ** 2 + m + 1))
    return table


def null_row(m, taps=4, gmax_db=10.0, f0=140e9):
    """one row of Fig. 4-5(b): G_T at f0, the null depth and the attenuation between them, in dB"""
    gmax = 10 ** (gmax_db / 10)
    centre = filter_gain(constant_line(f0, m, taps, f0=f0), gmax)
    null = filter_gain(constant_line(image_null(taps, f0), m, taps, f0=f0), gmax)
    return 10 * np.log10(centre), 10 * np.log10(null), 10 * np.log10(centre / null)


@dataclass(frozen=True)
class Wamp:
    """the W-amp of Fig. 4-9(b) and Fig. B-1(b): shunt L_in at the tap, series C_in to the base, r_b and C_be,
    g_m into R_o and C_o, shunt L_out at the collector and series C_out to the combiner; SI units"""

    l_in: float
    c_in: float
    r_b: float
    c_be: float
    g_m: float
    r_o: float
    c_o: float
    l_out: float
    c_out: float
    i_c: float

    def validate(self):
        for name, value in vars(self).items():
            _positive(name, value)
        return self

    def input_impedance(self, frequency):
        s = 2j * np.pi * frequency
        series = 1 / (s * self.c_in) + self.r_b + 1 / (s * self.c_be)
        return 1 / (1 / series + 1 / (s * self.l_in))

    def base_transfer(self, frequency):
        """tap voltage to the voltage across C_be, the last factor of equation (4.12)"""
        s = 2j * np.pi * frequency
        series = self.c_in * self.c_be / (self.c_in + self.c_be)
        return self.c_in / (self.c_in + self.c_be) / (1 + s * series * self.r_b)

    def available_gain(self, frequency):
        """power gain from the tap to a conjugate-matched load, Gmax of the dissertation"""
        output = self.g_m ** 2 * abs(self.base_transfer(frequency)) ** 2 * self.r_o / 4
        return output / (1 / self.input_impedance(frequency)).real


def input_match(r_b, c_be, resistance, frequency):
    """L_in and C_in that make the W-amp's input the given resistance at one frequency"""
    for name, value in (("r_b", r_b), ("c_be", c_be), ("resistance", resistance), ("frequency", frequency)):
        _positive(name, value)
    omega = 2 * np.pi * frequency
    if resistance <= r_b:
        raise AnalysisError(f"resistance = {resistance}: a shunt L and series C match only above r_b = {r_b}")
    reactance = np.sqrt(r_b * resistance - r_b ** 2)
    series = reactance - 1 / (omega * c_be)
    if series <= 0:
        raise AnalysisError(f"resistance = {resistance}: C_be alone has more reactance than the match needs")
    return r_b * resistance / (omega * reactance), 1 / (omega * series)


def output_match(r_o, c_o, load, frequency):
    """L_out and C_out that conjugate-match R_o parallel C_o to a resistive load at one frequency"""
    for name, value in (("r_o", r_o), ("c_o", c_o), ("load", load), ("frequency", frequency)):
        _positive(name, value)
    if load >= r_o:
        raise AnalysisError(f"load = {load}: a shunt L and series C step down only, below r_o = {r_o}")
    omega = 2 * np.pi * frequency
    reactance = np.sqrt(load * r_o - load ** 2)
    susceptance = reactance / (load ** 2 + reactance ** 2) + omega * c_o
    return 1 / (omega * susceptance), 1 / (omega * reactance)


@dataclass(frozen=True)
class TapNoise:
    """noise densities in V/sqrt(Hz) and A/sqrt(Hz), output contributions in V^2/Hz"""

    line: str
    z_t: complex
    source_resistance: float
    v_termination: float
    v_tap: float
    v_be_termination: float
    v_rb: float
    v_be_own: complex
    v_be_other: complex
    correlation: complex
    i_shot: float
    out_termination: float
    out_base: float
    out_shot: float
    v_out: float
    gmax: float
    noise_figure_db: float


def tap_noise(wamp, *, line="constant", taps=4, m=6.0, z0=50.0, z_load=50.0, frequency=140e9,
              temperature=REFERENCE_KELVIN):
    """the tap noise model of section 4.2.2 at f0, where every tap of the line is the same node

    z0 is the line's impedance (the last section's for the scaled line) and z_load the combiner's port.
    """
    _line(line)
    _taps(taps)
    wamp.validate()
    for name, value in (("m", m), ("z0", z0), ("z_load", z_load), ("frequency", frequency),
                        ("temperature", temperature)):
        _positive(name, value)
    four_kt = 4 * BOLTZMANN * temperature
    s = 2j * np.pi * frequency
    base = wamp.base_transfer(frequency)

    # termination noise at each tap and C_be, (4.11) and (4.12)
    if line == "constant":
        source_resistance = m * z0 / (m + taps)
        z_t = m * z0 / (2 * m + 2 * taps - 1)
        v_termination = np.sqrt(four_kt * z0)
        v_tap = v_termination * m / (2 * (m + taps))
    else:
        source_resistance = z0 / taps
        z_t = z0 / (2 * taps - 1)
        v_termination = v_tap = 0.0
    v_be_termination = v_tap * abs(base)

    # base-resistor noise, own tap (4.13) and other taps (4.16)
    v_rb = np.sqrt(four_kt * wamp.r_b)
    z_b = wamp.r_b + 1 / (s * wamp.c_be)
    z_m = z_t * s * wamp.l_in / (z_t + s * wamp.l_in) + 1 / (s * wamp.c_in)
    v_be_own = v_rb / (z_b + z_m) / (s * wamp.c_be)
    v_be_other = v_rb * (-z_t / (z_b + z_m)) * (s * wamp.l_in / (z_t + s * wamp.l_in)) * base
    correlation = v_be_own * np.conj(v_be_other) / (abs(v_be_own) * abs(v_be_other))

    # output noise (4.19) and (4.22)
    i_shot = np.sqrt(2 * CHARGE * wamp.i_c)
    scale = wamp.r_o * z_load / 4
    out_termination = scale * wamp.g_m ** 2 * taps * v_be_termination ** 2
    out_base = scale * wamp.g_m ** 2 * abs(v_be_own + (taps - 1) * v_be_other) ** 2
    out_shot = scale * i_shot ** 2
    v_out = np.sqrt(out_termination + out_base + out_shot)

    # noise figure from the source resistance, (4.21) and (4.23)
    gmax = wamp.available_gain(frequency)
    gain = transducer_gain(m, taps, gmax) if line == "constant" else gmax
    voltage_gain_squared = gain * z_load / (4 * source_resistance)
    factor = 1 + v_out ** 2 / (voltage_gain_squared * four_kt * source_resistance)
    return TapNoise(line, z_t, source_resistance, v_termination, v_tap, v_be_termination, v_rb, v_be_own,
                    v_be_other, correlation, i_shot, out_termination, out_base, out_shot, v_out, gmax,
                    10 * np.log10(factor))
