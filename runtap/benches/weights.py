import dataclasses
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from runtap import design
from runtap.cells import chain, wamp
from runtap.kit import inputs, stack
from runtap.models import spice

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "fir4.limits.toml"
IMAGE_HZ = 105e9
SIGNAL_HZ = 140e9
# ngspice's sp gives a scalar for two points
STEPS = 5
DELAY_STEP_DEGREES = 10.0


class WeightError(ValueError):
    pass


def corners(path=LIMITS):
    """corner name to its model sections, from the specification's corner table"""
    table = {}
    for corner in tomllib.loads(Path(path).read_text())["corner"]:
        process = corner["process"]
        table[corner["name"]] = dict(mos=f"mos_{process}", res=f"res_{corner.get('res', 'typ')}",
                                     cap=f"cap_{corner.get('cap', 'typ')}", hbt=f"hbt_{corner.get('hbt', 'typ')}",
                                     vdd=corner["vdd"], temp=corner["temp"])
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


def step(residuals, jacobian):
    """the least change of the tap fractions that cancels the complex residuals to first order;
    with more taps than real equations the change of least norm"""
    residuals = np.atleast_1d(np.asarray(residuals, dtype=complex))
    jacobian = np.atleast_2d(np.asarray(jacobian, dtype=complex))
    if jacobian.shape[0] != residuals.shape[0]:
        raise WeightError(f"{jacobian.shape[0]} jacobian rows for {residuals.shape[0]} residuals")
    if not (np.all(np.isfinite(residuals)) and np.all(np.isfinite(jacobian))):
        raise WeightError("residuals or jacobian not finite")
    matrix = np.vstack([jacobian.real, jacobian.imag])
    target = -np.concatenate([residuals.real, residuals.imag])
    change, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < min(matrix.shape):
        raise WeightError(f"the fractions reach only {rank} of {min(matrix.shape)} directions of the residual")
    return change


def rejection_db(residual):
    return -20 * math.log10(max(abs(residual), 1e-12))


def image_deck(parameters, corner, cells):
    """the filter at the image and the signal frequency, trims nominal"""
    return header(corner) + cells + "\n".join([
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50",
        "vsupply vcc 0 {vdd}",
        *chain.composition(),
        ".control",
        "op",
        f"sp lin {STEPS + 1} {IMAGE_HZ:g} {SIGNAL_HZ:g} 0",
        f"let image = s_2_1[0] / s_2_1[{STEPS}]",
        "let image_real = real(image)",
        "echo figure image_real $&image_real",
        "let image_imaginary = imag(image)",
        "echo figure image_imaginary $&image_imaginary",
        ".endc", ".end", ""])


def filter_cells(parameters, rterm):
    from runtap.cells import out_amp, tap_bias
    return "\n".join([rterm, wamp.schematic(parameters), tap_bias.schematic(), out_amp.schematic(),
                      chain.schematic(parameters)])


def image_residual(parameters, corner, folder, rterm):
    """S21 at the image over S21 at the signal, from one ngspice run"""
    deck = Path(folder) / "image.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(image_deck(parameters, corner, filter_cells(parameters, rterm)))
    spice.kit_init(folder)
    figures = spice.run(deck, folder, ["image_real", "image_imaginary"])
    return complex(figures["image_real"], figures["image_imaginary"])


def knobs(parameters):
    """what the solver moves: each tap's fraction, and the delay sections' length in steps of
    DELAY_STEP_DEGREES"""
    return [f"fraction{tap + 1}" for tap in range(parameters.taps)] + ["delay"]


def moved(parameters, knob, amount):
    if knob == "delay":
        return dataclasses.replace(parameters, delay_degrees=round(float(parameters.delay_degrees
                                                                   + amount * DELAY_STEP_DEGREES), 3))
    tap = int(knob.removeprefix("fraction")) - 1
    fractions = list(parameters.fractions)
    fractions[tap] = round(float(fractions[tap] + amount), 4)
    return dataclasses.replace(parameters, fractions=tuple(fractions))


def solve(parameters, residual, corner_names, iterations=3, delta=0.02, workers=4, log=print):
    """fractions and delay that null the image on the mean of the corners; residual(parameters,
    corner, label) gives the complex image residual of one run"""
    for iteration in range(iterations):
        names = knobs(parameters)
        cases = [(parameters, corner, f"i{iteration}_{corner}") for corner in corner_names]
        for knob in names:
            cases += [(moved(parameters, knob, delta), corner, f"i{iteration}_{corner}_{knob}")
                      for corner in corner_names]
        with ThreadPoolExecutor(workers) as pool:
            values = list(pool.map(lambda case: residual(*case), cases))
        count = len(corner_names)
        base = np.array(values[:count])
        jacobian = np.array([[(values[count * (index + 1) + row] - base[row]) / delta
                              for index in range(len(names))] for row in range(count)])
        log(f"iteration {iteration}: fractions " + " ".join(f"{value:.4f}" for value in parameters.fractions)
            + f", delay {parameters.delay_degrees:.3f} degrees; rejection "
            + ", ".join(f"{name} {rejection_db(value):.1f} dB" for name, value in zip(corner_names, base)))
        # the corners' residuals move almost alike, so their mean is nulled with the least change
        change = step([base.mean()], [jacobian.mean(axis=0)])
        for knob, amount in zip(names, change):
            parameters = moved(parameters, knob, amount)
        parameters.validate()
    return parameters


def main(arguments):
    folder = Path(arguments[0] if arguments else "build/weights")
    rterm = (Path(__file__).resolve().parents[2] / "cells" / "rterm.spice").read_text()
    parameters = design.WEIGHTING
    chain.combiner()
    names = ("typical", "slow", "fast")
    solved = solve(parameters, lambda p, corner, label: image_residual(p, corner, folder / label, rterm), names)
    print("fractions = (" + ", ".join(f"{value:.4f}" for value in solved.fractions) + ")")
    print(f"delay_degrees = {solved.delay_degrees:.3f}")
    with ThreadPoolExecutor(3) as pool:
        finals = list(pool.map(lambda corner: image_residual(solved, corner, folder / f"final_{corner}", rterm), names))
    for corner, value in zip(names, finals):
        print(f"{corner}: rejection {rejection_db(value):.1f} dB")


if __name__ == "__main__":
    inputs.one_line_errors("runtap.benches.weights")
    main(sys.argv[1:])
