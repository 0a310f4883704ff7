import math

import numpy as np


class LineError(ValueError):
    pass


def _matrices(inductance, capacitance):
    inductance = np.atleast_2d(np.asarray(inductance, dtype=float))
    capacitance = np.atleast_2d(np.asarray(capacitance, dtype=float))
    if inductance.shape != capacitance.shape or inductance.shape[0] != inductance.shape[1]:
        raise LineError(f"L {inductance.shape} and C {capacitance.shape} must be square and alike")
    if not (np.all(np.isfinite(inductance)) and np.all(np.isfinite(capacitance))):
        raise LineError("L and C must be finite")
    if np.any(np.linalg.eigvalsh(inductance) <= 0) or np.any(np.linalg.eigvalsh(capacitance) <= 0):
        raise LineError("L and C must be positive definite")
    return inductance, capacitance


def admittance(inductance, capacitance, length, frequency):
    """the 2n-port admittance of a lossless line of n conductors from its modes; terminals at the near
    end first, currents into the line; L and C per metre, length in m"""
    inductance, capacitance = _matrices(inductance, capacitance)
    if not (length > 0 and frequency > 0):
        raise LineError(f"length {length!r} m and frequency {frequency!r} Hz must be positive")
    omega = 2 * math.pi * frequency

    # voltage modes of L C, each with its own phase constant
    values, modes = np.linalg.eig(inductance @ capacitance)
    beta = omega * np.sqrt(values.real)
    current = np.linalg.inv(inductance) @ modes @ np.diag(beta / omega)
    forward = np.diag(np.exp(-1j * beta * length))
    backward = np.diag(np.exp(1j * beta * length))
    voltages = np.block([[modes, modes], [modes @ forward, modes @ backward]])
    currents = np.block([[current, -current], [-current @ forward, current @ backward]])
    return currents @ np.linalg.inv(voltages)


def _stamp(matrix, nodes, block):
    for row, first in enumerate(nodes):
        for column, second in enumerate(nodes):
            matrix[first, second] += block[row, column]


def _join(matrix, first, second, single, length, frequency):
    """an uncoupled line between two nodes, or a stiff tie where it has no length"""
    if length > 0:
        _stamp(matrix, [first, second], admittance(*single, length, frequency))
    else:
        _stamp(matrix, [first, second], np.array([[1e6, -1e6], [-1e6, 1e6]]))


def _reduce(matrix, kept):
    rest = [index for index in range(len(matrix)) if index not in kept]
    return (matrix[np.ix_(kept, kept)]
            - matrix[np.ix_(kept, rest)] @ np.linalg.solve(matrix[np.ix_(rest, rest)], matrix[np.ix_(rest, kept)]))


def meander(inductance, capacitance, leg, pitch, single, frequency, leads=(0.0, 0.0)):
    """two-port admittance of n coupled legs in series, joined at alternating ends by uncoupled lines of
    the pitch, with an uncoupled lead at each port; single is (L, C) of one strip alone, lengths in m.
    A join or lead of no length is a stiff tie of 1 MS"""
    inductance, capacitance = _matrices(inductance, capacitance)
    count = len(inductance)
    if count < 2:
        raise LineError("a meander needs at least two legs")
    alone = _matrices(*single)

    # leg k runs from its near terminal (2k) to its far terminal (2k + 1); 2n is port a, 2n + 1 port b
    nodes = 2 * count + 2
    port_a, port_b = 2 * count, 2 * count + 1
    matrix = np.zeros((nodes, nodes), dtype=complex)
    legs = admittance(inductance, capacitance, leg, frequency)
    _stamp(matrix, [2 * k for k in range(count)] + [2 * k + 1 for k in range(count)], legs)
    for k in range(count - 1):
        # even legs leave at the far end, odd legs at the near end
        side = 1 if k % 2 == 0 else 0
        _join(matrix, 2 * k + side, 2 * (k + 1) + side, alone, pitch, frequency)
    last = 2 * (count - 1) + (1 if (count - 1) % 2 == 0 else 0)
    for port, terminal, lead in ((port_a, 0, leads[0]), (port_b, last, leads[1])):
        _join(matrix, port, terminal, alone, lead, frequency)
    return _reduce(matrix, [port_a, port_b])


def folded_pair(even_impedance, odd_impedance, even_angle, odd_angle):
    """impedance matrix of two coupled legs joined at their far ends (a C-section): the far join is open
    to the even mode and a short to the odd mode"""
    even = -1j * even_impedance / np.tan(even_angle)
    odd = 1j * odd_impedance * np.tan(odd_angle)
    return 0.5 * np.array([[even + odd, even - odd], [even - odd, even + odd]])


def pair_modes(inductance, capacitance, length, frequency):
    """even and odd impedances and electrical lengths of a symmetric coupled pair"""
    inductance, capacitance = _matrices(inductance, capacitance)
    if inductance.shape != (2, 2):
        raise LineError("a coupled pair has two conductors")
    omega = 2 * math.pi * frequency
    result = []
    for sign in (1, -1):
        l_mode = inductance[0, 0] + sign * inductance[0, 1]
        c_mode = capacitance[0, 0] + sign * capacitance[0, 1]
        result.append((math.sqrt(l_mode / c_mode), omega * math.sqrt(l_mode * c_mode) * length))
    return result


def transmission(admittance_matrix, reference):
    """S21 of a two-port admittance in a reference impedance"""
    normalised = np.asarray(admittance_matrix) * reference
    identity = np.eye(2)
    return ((identity - normalised) @ np.linalg.inv(identity + normalised))[1, 0]


def delay_change(admittance_matrix, single, length, frequency):
    """the meander's transmission phase against a straight line of the same length, as a fraction of it"""
    alone_l, alone_c = (float(np.atleast_2d(value)[0, 0]) for value in single)
    reference = math.sqrt(alone_l / alone_c)
    straight = 2 * math.pi * frequency * math.sqrt(alone_l * alone_c) * length
    phase = -np.angle(transmission(admittance_matrix, reference))
    phase += 2 * math.pi * round((straight - phase) / (2 * math.pi))
    return (phase - straight) / straight
