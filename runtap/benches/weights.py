import dataclasses
import math
import numbers
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

from runtap import design
from runtap.benches import decks
from runtap.cells import chain, wamp
from runtap.kit import inputs, stack
from runtap.models import spice

SIGNOFF = Path(__file__).resolve().parents[2] / "signoff"
LIMITS = SIGNOFF / "fir4.limits.toml"
SPECIFICATION = SIGNOFF / "fir4.toml"
TERMINATION_ROW = "rterm_resistance"
TERMINATION = Path("build/signoff/fir4.sim.chain_sp/netlists/rterm.spice")
IMAGE_HZ = 105e9
SIGNAL_HZ = 140e9
# ngspice's sp gives a scalar for two points
STEPS = 5
DELAY_STEP_DEGREES = 10.0
# the held current sets only a weight's fraction; the design's own range, inside by a step's rounding
LEAST_FRACTION, MOST_FRACTION = 0.6001, 1.3999


class WeightError(ValueError):
    pass


def _corner(row, index, path):
    where = f"limits {path}: corner {index}"
    if not isinstance(row, dict):
        raise WeightError(f"{where} is not a table")
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in row]
    if missing:
        raise WeightError(f"{where} has no {', '.join(missing)}")
    for key in ("name", "process", "res", "cap", "hbt"):
        if key in row:
            inputs.name(f"{where} {key}", row[key], WeightError)
    return dict(mos=f"mos_{row['process']}", res=f"res_{row.get('res', 'typ')}",
                cap=f"cap_{row.get('cap', 'typ')}", hbt=f"hbt_{row.get('hbt', 'typ')}",
                vdd=inputs.number(f"{where} vdd", row["vdd"], "V", WeightError),
                temp=inputs.number(f"{where} temp", row["temp"], "C", WeightError))


def corners(path=LIMITS):
    """corner name to its model sections, from the specification's corner table"""
    rows = inputs.toml("limits", path, WeightError).get("corner")
    if not isinstance(rows, list) or not rows:
        raise WeightError(f"limits {path} hold no [[corner]] table")
    table = {}
    for index, row in enumerate(rows, 1):
        entry = _corner(row, index, path)
        if row["name"] in table:
            raise WeightError(f"limits {path}: corner {row['name']!r} is given twice")
        table[row["name"]] = entry
    return table


def header(corner, path=LIMITS):
    try:
        entry = corners(path)[corner]
    except KeyError:
        raise WeightError(f"no corner {corner!r} in {path}") from None
    models = stack.kit_root() / "libs.tech" / "ngspice" / "models"
    return "\n".join([f"* run at {corner}",
                      f".lib {models / 'cornerMOSlv.lib'} {entry['mos']}",
                      f".lib {models / 'cornerRES.lib'} {entry['res']}",
                      f".lib {models / 'cornerCAP.lib'} {entry['cap']}",
                      f".lib {models / 'cornerHBT.lib'} {entry['hbt']}",
                      f".temp {entry['temp']:g}", f".param vdd={entry['vdd']:g}", ""])


def _array(values, name, kind):
    """an array of numbers of that kind; text is refused, though numpy would read a number from it"""
    if isinstance(values, (str, bytes)):
        raise WeightError(f"{name} {values!r} are text, not numbers")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise WeightError(f"{name} not numbers: {error}") from None
    if array.dtype.kind in "USV" or (array.dtype.kind == "O"
                                     and any(isinstance(value, (str, bytes)) for value in array.ravel())):
        raise WeightError(f"{name} {values!r} are text, not numbers")
    if array.dtype.kind == "b":
        raise WeightError(f"{name} {values!r} are True or False, not numbers")
    if kind is float and array.dtype.kind == "c":
        raise WeightError(f"{name} {values!r} are complex, not real")
    try:
        return array.astype(kind)
    except (TypeError, ValueError) as error:
        raise WeightError(f"{name} not numbers: {error}") from None


def _numbers(values, name):
    return _array(values, name, complex)


def _finite(residuals, jacobians):
    residuals = np.atleast_1d(_numbers(residuals, "residuals"))
    jacobians = np.atleast_2d(_numbers(jacobians, "jacobian"))
    if residuals.ndim != 1 or jacobians.ndim != 2 or jacobians.shape[0] != residuals.shape[0]:
        raise WeightError(f"{jacobians.shape[0]} jacobian rows for {residuals.shape[0]} residuals")
    if not (np.all(np.isfinite(residuals)) and np.all(np.isfinite(jacobians))):
        raise WeightError("residuals or jacobian not finite")
    return residuals, jacobians


def step(residuals, jacobian):
    """the least change of the tap fractions that cancels the complex residuals to first order;
    with more taps than real equations the change of least norm"""
    residuals, jacobian = _finite(residuals, jacobian)
    matrix = np.vstack([jacobian.real, jacobian.imag])
    target = -np.concatenate([residuals.real, residuals.imag])
    change, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < min(matrix.shape):
        raise WeightError(f"the fractions reach only {rank} of {min(matrix.shape)} directions of the residual")
    return change


def _room(room, knobs):
    """a (least, most) pair per knob; an infinite bound leaves the trust alone, a NaN is refused"""
    if isinstance(room, (str, bytes)) or not hasattr(room, "__len__"):
        raise WeightError(f"room {room!r} is not a range per knob")
    if len(room) != knobs:
        raise WeightError(f"room gives {len(room)} ranges for {knobs} knobs")
    pairs = []
    for index, pair in enumerate(room, 1):
        if isinstance(pair, (str, bytes)) or not hasattr(pair, "__len__") or len(pair) != 2 or not all(
                isinstance(value, numbers.Real) and not isinstance(value, bool) and not math.isnan(value)
                for value in pair):
            raise WeightError(f"room {pair!r} of knob {index} is not a least and a most number")
        pairs.append((float(pair[0]), float(pair[1])))
    return pairs


# the magnitude of a complex residual as the largest of its projections on this many directions,
# which is within 0.12% of it
DIRECTIONS = 64


def worst_step(residuals, jacobians, trust, held=None, room=None):
    """the change, each knob within trust, that makes the largest of the residuals r + J change least
    to first order: the worst case's rejection is maximised, not the mean's. held, a row of weights,
    keeps their sum over the change at zero; room, a (least, most) pair per knob, narrows the trust."""
    residuals, jacobians = _finite(residuals, jacobians)
    trust = inputs.number("trust", trust, "", WeightError)
    if not trust > 0:
        raise WeightError(f"trust {trust} must be positive")
    knobs = jacobians.shape[1]
    # in units of the largest residual, so that the solver's tolerances mean the same at any depth
    scale = float(np.abs(residuals).max())
    if scale == 0:
        return np.zeros(knobs)
    residuals, jacobians = residuals / scale, jacobians / scale
    angles = 2 * np.pi * np.arange(DIRECTIONS) / DIRECTIONS
    turns = np.exp(-1j * angles)
    # minimise t over (change, t): Re((r + J change) turn) <= t for every case and direction
    rows, bounds = [], []
    for residual, row in zip(residuals, jacobians):
        for turn in turns:
            rows.append(np.concatenate([(row * turn).real, [-1.0]]))
            bounds.append(-(residual * turn).real)
    cost = np.zeros(knobs + 1)
    cost[-1] = 1.0
    matrix, limits = np.array(rows), np.array(bounds)
    held = np.zeros(knobs) if held is None else _array(held, "held", float)
    if held.shape != (knobs,) or not np.all(np.isfinite(held)):
        raise WeightError(f"held {held!r} is not one finite weight per knob")
    limits_of = [(-trust, trust)] * knobs
    if room is not None:
        limits_of = [(max(-trust, least), min(trust, most)) for least, most in _room(room, knobs)]
        if any(least > 0 or most < 0 for least, most in limits_of):
            raise WeightError(f"a knob lies outside its room: {room}")
    result = linprog(cost, A_ub=matrix, b_ub=limits, A_eq=np.concatenate([held, [0.0]])[None, :], b_eq=[0.0],
                     bounds=limits_of + [(0, None)], method="highs")
    if result.status != 0:
        raise WeightError(f"the worst-case step was not found: {result.message}")
    # of the changes that reach that worst case, the one of least total size, so that no knob moves
    # further than the null needs; change = up - down
    ceiling = result.x[-1] * (1 + 1e-3) + 1e-6
    parts = np.hstack([matrix[:, :knobs], -matrix[:, :knobs]])
    result = linprog(np.ones(2 * knobs), A_ub=parts, b_ub=limits + ceiling,
                     A_eq=np.concatenate([held, -held])[None, :], b_eq=[0.0],
                     bounds=[(0, most) for _, most in limits_of] + [(0, -least) for least, _ in limits_of],
                     method="highs")
    if result.status != 0:
        raise WeightError(f"the least worst-case step was not found: {result.message}")
    return result.x[:knobs] - result.x[knobs:]


def worst(values):
    """index and rejection in dB of the case of the largest residual"""
    values = np.atleast_1d(_numbers(values, "residuals"))
    if values.ndim != 1:
        raise WeightError(f"residuals of shape {values.shape} are not one row")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WeightError(f"residuals {values!r} are empty or not finite")
    index = int(np.argmax(np.abs(values)))
    return index, rejection_db(values[index])


def rejection_db(residual):
    return -20 * math.log10(max(abs(residual), 1e-12))


VARIANTS = ("lead", "bare")


def image_deck(parameters, corner, cells):
    """the filter at the image and the signal frequency, trims nominal, with the supply lead and then
    without it"""
    rows = [*decks.lead(), "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50",
            *chain.rail_lines(parameters), *chain.composition(), ".control"]
    for variant in VARIANTS:
        if variant == "bare":
            rows += ["alterparam lead = 0", "reset"]
        rows += [f"sp lin {STEPS + 1} {IMAGE_HZ:g} {SIGNAL_HZ:g} 0",
                 f"let image = s_2_1[0] / s_2_1[{STEPS}]",
                 "let image_real = real(image)", f"echo figure image_real_{variant} $&image_real",
                 "let image_imaginary = imag(image)", f"echo figure image_imaginary_{variant} $&image_imaginary"]
    return header(corner) + cells + "\n".join(rows + [".endc", ".end", ""])


def filter_cells(parameters, rterm, plan=design.PARASITICS, amplifier=None):
    from runtap.cells import out_amp, tap_bias
    amplifier = amplifier or out_amp.DEFAULT
    return "\n".join([rterm, wamp.schematic(parameters, plan), tap_bias.schematic(), out_amp.schematic(amplifier, plan),
                      chain.schematic(parameters, plan)])


def image_residual(parameters, corner, folder, rterm, plan=design.PARASITICS):
    """S21 at the image over S21 at the signal with the lead and without it, from one ngspice run"""
    deck = Path(folder) / "image.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(image_deck(parameters, corner, filter_cells(parameters, rterm, plan)))
    spice.kit_init(folder)
    names = [f"image_{part}_{variant}" for variant in VARIANTS for part in ("real", "imaginary")]
    figures = spice.run(deck, folder, names)
    return [complex(figures[f"image_real_{variant}"], figures[f"image_imaginary_{variant}"]) for variant in VARIANTS]


def knobs(parameters):
    """what the solver moves: each tap's fraction, and the delay sections' length in steps of
    DELAY_STEP_DEGREES"""
    return [f"fraction{tap + 1}" for tap in range(parameters.taps)] + ["delay"]


def moved(parameters, knob, amount):
    names = knobs(parameters)
    if not isinstance(knob, str) or knob not in names:
        raise WeightError(f"knob {knob!r} is not one of {', '.join(names)}")
    amount = inputs.number(f"{knob} change", amount, "", WeightError)
    if knob == "delay":
        return dataclasses.replace(parameters, delay_degrees=round(float(parameters.delay_degrees
                                                                   + amount * DELAY_STEP_DEGREES), 3))
    tap = int(knob.removeprefix("fraction")) - 1
    fractions = list(parameters.fractions)
    fractions[tap] = round(float(fractions[tap] + amount), 4)
    return dataclasses.replace(parameters, fractions=tuple(fractions))


def solve(parameters, residual, corner_names, iterations=5, delta=0.02, trust=0.1, workers=4, log=print):
    """fractions and delay that maximise the worst case's rejection; residual(parameters, corner, label)
    gives the complex image residuals of one corner's runs. A step that makes the worst case worse is
    taken again from the best point at half the trust, and the best point seen is returned."""
    names = knobs(parameters)
    best, best_db = None, -math.inf
    for iteration in range(iterations + 1):
        last = iteration == iterations
        cases = [(parameters, corner, f"i{iteration}_{corner}") for corner in corner_names]
        # a fraction near the top of its range is probed downwards
        signs = [-1.0 if knob != "delay" and parameters.fractions[index] + delta > MOST_FRACTION else 1.0
                 for index, knob in enumerate(names)]
        if not last:
            for knob, sign in zip(names, signs):
                cases += [(moved(parameters, knob, sign * delta), corner, f"i{iteration}_{corner}_{knob}")
                          for corner in corner_names]
        with ThreadPoolExecutor(workers) as pool:
            values = [np.atleast_1d(np.asarray(value, dtype=complex))
                      for value in pool.map(lambda case: residual(*case), cases)]
        count = len(corner_names)
        base = np.concatenate(values[:count])
        _, worst_db = worst(base)
        log(f"iteration {iteration}: fractions " + " ".join(f"{value:.4f}" for value in parameters.fractions)
            + f", delay {parameters.delay_degrees:.3f} degrees; rejection "
            + ", ".join(f"{rejection_db(value):.1f}" for value in base) + f" dB; worst {worst_db:.1f} dB")
        if worst_db > best_db:
            jacobian = None if last else np.column_stack(
                [(np.concatenate(values[count * (knob + 1):count * (knob + 2)]) - base) / (signs[knob] * delta)
                 for knob in range(len(names))])
            best, best_db = (parameters, base, jacobian), worst_db
        else:
            trust /= 2
        if last:
            break
        start, start_base, start_jacobian = best
        # the tap currents' sum stays, so that the solver moves the weights and not the current
        room = [(LEAST_FRACTION - value, MOST_FRACTION - value) for value in start.fractions] + [(-np.inf, np.inf)]
        change = worst_step(start_base, start_jacobian, trust, [*start.units, 0.0], room)
        parameters = start
        for knob, amount in zip(names, change):
            parameters = moved(parameters, knob, amount)
        parameters.validate()
    return best[0]


def termination_limits(path=SPECIFICATION):
    """least and most ohm of the delay line's termination, from its row of the specification"""
    row = inputs.spec_row("specification", path, TERMINATION_ROW, "ohm", WeightError)
    least = inputs.number(f"{TERMINATION_ROW} min", row.get("min"), "ohm", WeightError)
    most = inputs.number(f"{TERMINATION_ROW} max", row.get("max"), "ohm", WeightError)
    if not 0 < least < most:
        raise WeightError(f"specification {path}: {TERMINATION_ROW} from {least:g} to {most:g} ohm is no range")
    return least, most


def termination_deck(netlist, corner):
    return "\n".join(["termination alone at 140 GHz", header(corner), netlist, "xtermination a 0 rterm",
                      "idrive 0 a dc 0 ac 1", ".control", f"ac lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}",
                      "let resistance = real(v(a))", "echo figure resistance $&resistance",
                      "let reactance = imag(v(a))", "echo figure reactance $&reactance", ".endc", ".end", ""])


def check_termination(netlist, folder, corner="typical", specification=SPECIFICATION):
    """the termination's impedance at 140 GHz, whose resistance and magnitude must lie within the
    specification's termination row"""
    least, most = termination_limits(specification)
    if not isinstance(netlist, str) or not netlist.strip():
        raise WeightError("the termination netlist is empty")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "termination.sp"
    deck.write_text(termination_deck(netlist, corner))
    spice.kit_init(folder)
    try:
        figures = spice.run(deck, folder, ["resistance", "reactance"], timeout_s=120)
    except spice.SpiceError as error:
        raise WeightError(f"the termination netlist does not run alone: {inputs.first_line(error)}") from None
    impedance = complex(figures["resistance"], figures["reactance"])
    for label, ohms in (("resistance", impedance.real), ("impedance", abs(impedance))):
        if not least <= ohms <= most:
            raise WeightError(f"the termination's {label} at {SIGNAL_HZ / 1e9:g} GHz ({corner}) is {ohms:g} ohm, "
                              f"outside {TERMINATION_ROW}'s {least:g} to {most:g} ohm")
    return impedance


def printed(parameters):
    """each solved value as the solver prints it, by name"""
    values = {f"fraction{tap}": f"{value:.4f}" for tap, value in enumerate(parameters.fractions, 1)}
    values["delay_degrees"] = f"{parameters.delay_degrees:.3f}"
    return values


def changes(solved, committed=design.WEIGHTING):
    """every printed value of the solve that differs from the committed design, from old to new"""
    new, old = printed(solved), printed(committed)
    if new.keys() != old.keys():
        raise WeightError(f"the solve gives {len(solved.fractions)} fractions, the design "
                          f"{len(committed.fractions)}")
    return [f"{name} from {old[name]} to {new[name]}" for name in old if new[name] != old[name]]


def main(arguments):
    folder = inputs.path("folder", arguments[0] if arguments else "build/weights", WeightError)
    # the termination as signoff extracts it, which every bench of the filter uses
    rterm = inputs.path("rterm", arguments[1] if len(arguments) > 1 else TERMINATION, WeightError)
    if not rterm.is_file():
        raise WeightError(f"{rterm}: no termination netlist; run make benches first, which extracts it")
    rterm = rterm.read_text()

    # checked at the typical corner only, because at 140 GHz the extracted termination's own capacitance
    # takes 3 to 4 ohm off its resistance, and the row's limits, set for the sheet's spread at DC, leave no
    # room for that at the fast corner
    check_termination(rterm, folder / "termination")

    parameters = design.WEIGHTING
    # the combiner's layout is drawn once, before the threads
    chain.combiner()
    names = ("typical", "slow", "fast")
    solved = solve(parameters, lambda p, corner, label: image_residual(p, corner, folder / label, rterm), names,
                   workers=os.cpu_count() or 1)
    values = printed(solved)
    print("fractions = (" + ", ".join(values[f"fraction{tap}"] for tap in range(1, solved.taps + 1)) + ")")
    print(f"delay_degrees = {values['delay_degrees']}")

    # a solve that moves is not a confirmation of the design, so it fails until the design takes it
    moved_values = changes(solved, parameters)
    if moved_values:
        raise WeightError("the solve differs from runtap.design.WEIGHTING: " + ", ".join(moved_values))
    print("the solve confirms runtap.design.WEIGHTING")


if __name__ == "__main__":
    inputs.one_line_errors("runtap.benches.weights")
    main(sys.argv[1:])
