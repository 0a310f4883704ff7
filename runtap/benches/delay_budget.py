import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from runtap.analysis import fir
from runtap.benches import decks, line_proofs, weights
from runtap.cells import tap_bias, wamp
from runtap.models import line_model, spice

IMAGE_HZ = 105e9
SIGNAL_HZ = 140e9
FREQUENCIES = (IMAGE_HZ, SIGNAL_HZ)
# a section's delay that one unmodelled effect may move, and all of them together
EFFECT_LIMIT = 0.001
TOTAL_LIMIT = 0.003
# ngspice's sp gives a scalar for two points, so the sweep has six from 105 to 140 GHz
STEPS = 5


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Effect:
    """one effect on a delay section: its delay change as a fraction at 105 and 140 GHz"""
    name: str
    image: float
    signal: float
    modelled: bool

    def __post_init__(self):
        for value in (self.image, self.signal):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BudgetError(f"{self.name}: delay change {value!r} is not a finite number")

    @property
    def worst(self):
        return max(abs(self.image), abs(self.signal))


@dataclass(frozen=True)
class Verdict:
    total: float
    largest: Effect
    over: tuple

    @property
    def holds(self):
        return not self.over and self.total <= TOTAL_LIMIT


def verdict(effects):
    """the unmodelled effects against the limit of each and of their sum"""
    effects = list(effects)
    if not effects:
        raise BudgetError("the budget lists no effect")
    unmodelled = [effect for effect in effects if not effect.modelled]
    if not unmodelled:
        raise BudgetError("the budget lists no unmodelled effect, so it has nothing to hold")
    largest = max(unmodelled, key=lambda effect: effect.worst)
    return Verdict(total=sum(effect.worst for effect in unmodelled), largest=largest,
                   over=tuple(effect for effect in unmodelled if effect.worst > EFFECT_LIMIT))


def section_length(width, frequency=SIGNAL_HZ, section=None):
    """one guided wavelength, in m"""
    return line_model.guided_wavelength(width, frequency, section)


def phase_change(abcd, impedance, straight):
    """the two-port's transmission phase in a line's impedance against the straight line's phase, as a
    fraction of it"""
    phase = -np.angle(line_model.scattering(abcd, impedance)["s21"])
    phase += 2 * math.pi * round((straight - phase) / (2 * math.pi))
    return float((phase - straight) / straight)


def dispersion(width, section=None):
    """a section cut for 270 degrees at 105 GHz: its length in m and its phase error at 140 GHz as a
    fraction of 360 degrees"""
    image = line_model.line(width, IMAGE_HZ, section).propagation.imag
    signal = line_model.line(width, SIGNAL_HZ, section).propagation.imag
    length = 1.5 * math.pi / image
    return length, float(signal * length / (2 * math.pi) - 1)


def gupta_bend(width, section=None):
    """a second published right-angle bend, Gupta, Garg, Bahl and Bhartia, Microstrip Lines and Slotlines,
    the section on bends, as it is commonly quoted: C in pF per m of width, L in nH per m of height. It
    is taken in the same tee as the first model, L in each arm, which the quoted text does not settle"""
    section = section or line_model.cross_section()
    u = width / section.height
    if not 0.5 <= u <= 2.0:
        raise BudgetError(f"W/h = {u:.3g} is outside 0.5 to 2.0, where the second bend model's L holds")
    er = section.substrate_permittivity
    if u >= 1:
        per_width = (9.5 * er + 1.25) * u + 5.2 * er + 7.0
    else:
        per_width = ((14 * er + 12.5) * u - (1.83 * er - 2.25)) / math.sqrt(u) + 0.02 * er / u
    return line_model.Bend(inductance=100 * section.height * (4 * math.sqrt(u) - 4.21) * 1e-9,
                           capacitance=width * per_width * 1e-12)


def bends(width, count, frequency, model=None, section=None):
    """the delay change of a section with count right-angle bends against its centreline length"""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BudgetError(f"bend count {count!r} must be a whole number")
    section = section or line_model.cross_section()
    corner = (model or line_model.bend)(width, section)
    line = line_model.line(width, frequency, section)
    impedance = abs(line.impedance)
    straight = line.propagation.imag * width
    one = phase_change(corner.abcd(frequency), impedance, straight) * straight
    return float(count * one / (line.propagation.imag * section_length(width, section=section)))


def junctions(main, side, frequency, section=None):
    """the delay change of a section that ends in a T-junction at each tap, against a line between the
    junctions' centres. The drawn line reaches the side arm's edge, the model's line runs on from there to
    the reference plane and joins the node through its transformer, as the Wilkinson's arms do, and half
    of the node's susceptance is counted at each end"""
    section = section or line_model.cross_section()
    junction = line_model.tee(main, main, side, frequency, section)
    line = line_model.line(main, frequency, section)
    length = section_length(main, section=section)
    shortened = length - side + junction.lengths[0] + junction.lengths[1]
    half = np.array([[1, 0], [0.5j * junction.susceptance, 1]])
    first = np.array([[math.sqrt(junction.ratios[0]), 0], [0, 1 / math.sqrt(junction.ratios[0])]])
    second = np.array([[1 / math.sqrt(junction.ratios[1]), 0], [0, math.sqrt(junction.ratios[1])]])
    abcd = half @ first @ line.abcd(shortened) @ second @ half
    return phase_change(abcd, abs(line.impedance), line.propagation.imag * length)


def section_phases(loads, m, frequency, delay=0.0):
    """each section's loaded phase, the phase of tap k over tap k + 1 on the lossless line"""
    voltages = fir.delayed_voltages(frequency, m, delay, loads)
    return -np.angle(voltages[1:] / voltages[:-1])


def loaded_changes(loads, nominal, m, frequency):
    """the change of every section's loaded phase from the nominal loads to the given ones, as a
    fraction of the section's own phase at that frequency"""
    moved = section_phases(loads, m, frequency)
    base = section_phases(nominal, m, frequency)
    turns = 2 * math.pi * frequency / SIGNAL_HZ
    return np.angle(np.exp(1j * (moved - base))) / turns


def tap_load_deck(parameters, corner, tap):
    """one weighting amplifier driven at its tap, with its output as the second port that sp needs, and
    the other taps and outputs at their loads"""
    body = [f"tap load of weighting amplifier {tap}", weights.header(corner),
            wamp.schematic(parameters), tap_bias.schematic(), *decks.lead(),
            *decks.rail_lines(parameters), *decks.amplifier_lines(parameters), *decks.port_lines(parameters, tap),
            ".control", "op", f"sp lin {STEPS + 1} {IMAGE_HZ:g} {SIGNAL_HZ:g} 0"]
    for index, label in ((0, "image"), (STEPS, "signal")):
        body += [f"let {label}_real = real(s_1_1[{index}])", f"echo figure {label}_real $&{label}_real",
                 f"let {label}_imaginary = imag(s_1_1[{index}])",
                 f"echo figure {label}_imaginary $&{label}_imaginary"]
    return "\n".join(body + [".endc", ".end", ""])


def tap_loads(parameters, corner, folder, workers=4):
    """every tap's load at 105 and 140 GHz in ohm, from the weighting amplifiers as built at a corner"""
    folder = Path(folder)

    def one(tap):
        run = folder / corner / f"tap{tap}"
        run.mkdir(parents=True, exist_ok=True)
        deck = run / "tap_load.sp"
        deck.write_text(tap_load_deck(parameters, corner, tap))
        spice.kit_init(run)
        figures = spice.run(deck, run, ["image_real", "image_imaginary", "signal_real", "signal_imaginary"])
        reference = parameters.load_ohm(tap - 1)
        result = []
        for label in ("image", "signal"):
            reflection = complex(figures[f"{label}_real"], figures[f"{label}_imaginary"])
            if abs(1 - reflection) < 1e-9:
                raise BudgetError(f"tap {tap} at {corner}: S11 of 1 gives no load")
            result.append(reference * (1 + reflection) / (1 - reflection))
        return result

    with ThreadPoolExecutor(workers) as pool:
        loads = list(pool.map(one, range(1, parameters.taps + 1)))
    return {frequency: np.array([tap[index] for tap in loads]) for index, frequency in enumerate(FREQUENCIES)}


def corner_changes(loads_by_corner, m, nominal="typical"):
    """the largest loaded phase change of any section from the nominal corner, at 105 and 140 GHz"""
    if nominal not in loads_by_corner:
        raise BudgetError(f"no {nominal} corner among {sorted(loads_by_corner)}")
    worst = {}
    for frequency in FREQUENCIES:
        changes = [loaded_changes(loads[frequency], loads_by_corner[nominal][frequency], m, frequency)
                   for corner, loads in loads_by_corner.items() if corner != nominal]
        if not changes:
            raise BudgetError("no corner to compare with the nominal one")
        stacked = np.concatenate(changes)
        worst[frequency] = float(stacked[np.argmax(np.abs(stacked))])
    return worst

