import math
import numbers
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu, spsolve

from runtap.kit import stack

VACUUM_PERMITTIVITY = 8.8541878128e-12
LIGHT_SPEED = 299792458.0

# mesh sizes in um at density 1
CORNER_SIZE = 0.04
INTERFACE_SIZE = 0.2
GROWTH = 0.12

GRID_DENSITIES = (1.0, 2.0)
DOMAIN_SIZES = (20.0, 40.0)


@dataclass(frozen=True)
class Solution:
    width_um: float
    covered: bool
    z0_ohm: float
    eps_eff: float
    capacitance_per_m: float
    air_capacitance_per_m: float
    nodes: int


@dataclass(frozen=True)
class Convergence:
    solution: Solution
    grid_change_z0: float
    grid_change_eps_eff: float
    domain_change_z0: float
    domain_change_eps_eff: float

    @property
    def worst_change(self):
        return max(abs(self.grid_change_z0), abs(self.grid_change_eps_eff),
                   abs(self.domain_change_z0), abs(self.domain_change_eps_eff))


@dataclass(frozen=True)
class CrossSection:
    strip_bottom_um: float
    strip_top_um: float
    layers: tuple


def cross_section(covered=True):
    """strip heights and (bottom, top, permittivity) layers above the Metal1 top, in um"""
    ground = stack.conductor("Metal1")
    strip = stack.conductor("TopMetal2")
    floor = ground.bottom_um + ground.thickness_um
    # round to 1 pm so equal heights from different ITF sums coincide on the grid
    bottom = round(strip.bottom_um - floor, 6)
    top = round(bottom + strip.thickness_um, 6)
    dielectrics = [item for item in stack.metal_stack() if isinstance(item, stack.Dielectric)]
    air = dielectrics[-1].permittivity

    layers = []
    for item in dielectrics[:-1]:
        low = round(item.bottom_um - floor, 6)
        high = round(low + item.thickness_um, 6)
        if not covered:
            high = min(high, bottom)
        low = max(low, 0.0)
        if high > low:
            layers.append((low, high, item.permittivity))
    layers.append((layers[-1][1], math.inf, air))

    merged = [layers[0]]
    for low, high, permittivity in layers[1:]:
        if permittivity == merged[-1][2]:
            merged[-1] = (merged[-1][0], high, permittivity)
        else:
            merged.append((low, high, permittivity))
    return CrossSection(bottom, top, tuple(merged))


def _width(width_um):
    if isinstance(width_um, bool) or not isinstance(width_um, numbers.Real):
        raise ValueError(f"strip width must be a number in um, got {width_um!r}")
    width = float(width_um)
    if not math.isfinite(width) or width <= 0:
        raise ValueError(f"strip width must be positive and finite, got {width_um!r}")
    return width


def _axis(start, stop, anchors, growth):
    """graded node positions on [start, stop]; anchors are (position, size) and are kept as nodes"""
    breaks = sorted({start, stop} | {position for position, _ in anchors if start < position < stop})
    nodes = [start]
    for low, high in zip(breaks[:-1], breaks[1:]):
        offsets = np.geomspace(1e-4, high - low, 400)
        samples = np.unique(np.concatenate((np.linspace(low, high, 1001), low + offsets, high - offsets)))
        samples = samples[(samples >= low) & (samples <= high)]
        size = np.min([least + growth * np.abs(samples - position) for position, least in anchors], axis=0)
        cells = 1.0 / size
        steps = np.concatenate(([0.0], np.cumsum(0.5 * (cells[1:] + cells[:-1]) * np.diff(samples))))
        count = max(1, math.ceil(steps[-1]))
        inner = np.interp(np.linspace(0.0, steps[-1], count + 1), steps, samples)
        nodes.extend(inner[1:-1])
        nodes.append(high)
    return np.array(nodes)


def _stiffness(x, z, permittivity):
    """P1 stiffness of the rectangle grid split into right triangles"""
    nx, nz = len(x), len(z)
    dx = np.diff(x)
    dz = np.diff(z)
    index = np.arange(nx * nz).reshape(nx, nz)

    # edge weights from the cells on either side
    padded = np.zeros((nx + 1, nz + 1))
    padded[1:-1, 1:-1] = permittivity * dz[None, :]
    horizontal = 0.5 * (padded[1:-1, :-1] + padded[1:-1, 1:]) / dx[:, None]
    padded[1:-1, 1:-1] = permittivity * dx[:, None]
    vertical = 0.5 * (padded[:-1, 1:-1] + padded[1:, 1:-1]) / dz[None, :]

    first = np.concatenate((index[:-1, :].ravel(), index[:, :-1].ravel()))
    second = np.concatenate((index[1:, :].ravel(), index[:, 1:].ravel()))
    weight = np.concatenate((horizontal.ravel(), vertical.ravel()))
    rows = np.concatenate((first, second, first, second))
    columns = np.concatenate((second, first, first, second))
    values = np.concatenate((-weight, -weight, weight, weight))
    return sparse.csr_matrix((values, (rows, columns)), shape=(nx * nz, nx * nz))


def _energy(x, z, permittivity, fixed, potential):
    """the stiffness solved for the free nodes, and the energy of the held potential"""
    stiffness = _stiffness(x, z, permittivity)
    fixed = fixed.ravel()
    phi = potential.ravel().astype(float)
    free = np.flatnonzero(~fixed)
    held = np.flatnonzero(fixed)
    block = stiffness[free][:, free].tocsc()
    source = -stiffness[free][:, held] @ phi[held]
    phi[free] = spsolve(block, source)
    return float(phi @ (stiffness @ phi))


def solve(width_um, covered=True, grid=GRID_DENSITIES[-1], domain=DOMAIN_SIZES[-1]):
    """Z0 and eps_eff of the TopMetal2 strip over the Metal1 plane; grid scales the mesh density,
    domain is the box width and height in units of the larger of strip width and strip top height"""
    width = _width(width_um)
    if isinstance(grid, bool) or not (isinstance(grid, numbers.Real) and grid > 0):
        raise ValueError(f"grid density must be positive, got {grid!r}")
    if isinstance(domain, bool) or not (isinstance(domain, numbers.Real) and domain >= 2):
        raise ValueError(f"domain size must be at least 2, got {domain!r}")
    section = cross_section(covered)
    bottom, top = section.strip_bottom_um, section.strip_top_um
    scale = max(width, top)
    half = width / 2
    box_side = domain * scale / 2
    box_top = domain * scale

    corner = CORNER_SIZE / grid
    interface = INTERFACE_SIZE / grid
    growth = GROWTH / grid
    corner = min(corner, half / 4)
    x = _axis(0.0, box_side, [(half, corner)], growth)
    heights = [(bottom, corner), (top, corner), (0.0, interface)]
    heights += [(low, interface) for low, _, _ in section.layers[1:] if low not in (bottom, top)]
    z = _axis(0.0, box_top, heights, growth)

    # cell permittivity
    centre_x = 0.5 * (x[1:] + x[:-1])
    centre_z = 0.5 * (z[1:] + z[:-1])
    profile = np.empty_like(centre_z)
    for low, high, permittivity in section.layers:
        profile[(centre_z >= low) & (centre_z < high)] = permittivity
    permittivity = np.broadcast_to(profile, (len(centre_x), len(centre_z)))

    # the axis at x = 0 is left free, which gives the zero-flux symmetry condition
    column, row = np.meshgrid(x, z, indexing="ij")
    tolerance = 1e-9
    strip = (column <= half + tolerance) & (row >= bottom - tolerance) & (row <= top + tolerance)
    walls = (row <= tolerance) | (row >= box_top - tolerance) | (column >= box_side - tolerance)
    fixed = strip | walls
    potential = strip.astype(float)

    capacitance = 2 * VACUUM_PERMITTIVITY * _energy(x, z, permittivity, fixed, potential)
    air = 2 * VACUUM_PERMITTIVITY * _energy(x, z, np.ones_like(permittivity), fixed, potential)
    return Solution(
        width_um=width,
        covered=bool(covered),
        z0_ohm=1.0 / (LIGHT_SPEED * math.sqrt(capacitance * air)),
        eps_eff=capacitance / air,
        capacitance_per_m=capacitance,
        air_capacitance_per_m=air,
        nodes=len(x) * len(z),
    )


def _change(new, old):
    return (new - old) / old


def converged(width_um, covered=True):
    """finest solve with the relative changes from grid refinement and from domain growth"""
    coarse_grid, fine_grid = GRID_DENSITIES
    small_box, large_box = DOMAIN_SIZES
    coarse = solve(width_um, covered, grid=coarse_grid, domain=small_box)
    fine = solve(width_um, covered, grid=fine_grid, domain=small_box)
    finest = solve(width_um, covered, grid=fine_grid, domain=large_box)
    return Convergence(
        solution=finest,
        grid_change_z0=_change(fine.z0_ohm, coarse.z0_ohm),
        grid_change_eps_eff=_change(fine.eps_eff, coarse.eps_eff),
        domain_change_z0=_change(finest.z0_ohm, fine.z0_ohm),
        domain_change_eps_eff=_change(finest.eps_eff, fine.eps_eff),
    )


def width_for(z0_ohm, covered=True, low_um=1.0, high_um=60.0, tolerance_um=0.01):
    """strip width for a target Z0 by bisection on the finest solve"""
    def impedance(width):
        return solve(width, covered).z0_ohm - z0_ohm

    if impedance(low_um) < 0 or impedance(high_um) > 0:
        raise ValueError(f"{z0_ohm} Ohm is outside {low_um} to {high_um} um")
    while high_um - low_um > tolerance_um:
        middle = 0.5 * (low_um + high_um)
        if impedance(middle) > 0:
            low_um = middle
        else:
            high_um = middle
    return 0.5 * (low_um + high_um)


# the silicon of the process specification (SG13G2 Process Specification, Fig. 1.1.2), taken as a
# dielectric because at 20 to 50 ohm cm its relaxation frequency lies near 3 to 8 GHz, far under the band
SILICON_PERMITTIVITY = 11.9


@dataclass(frozen=True, eq=False)
class Strips:
    """Maxwell capacitance matrices per metre of parallel TopMetal2 strips, with the stack and in vacuum"""
    width_um: float
    centres_um: tuple
    covered: bool
    capacitance: np.ndarray
    air_capacitance: np.ndarray
    nodes: int

    @property
    def inductance(self):
        """L = mu0 eps0 inv(C0), in H/m"""
        return np.linalg.inv(self.air_capacitance) / LIGHT_SPEED ** 2


def lower_layers():
    """(bottom, top, permittivity) under the Metal1 top, in um: the ITF's dielectrics down to the
    substrate, then silicon without end"""
    ground = stack.conductor("Metal1")
    floor = ground.bottom_um + ground.thickness_um
    layers = []
    for item in stack.metal_stack():
        if isinstance(item, stack.Dielectric) and item.bottom_um < floor - 1e-9:
            top = min(item.bottom_um + item.thickness_um, floor)
            layers.append((round(item.bottom_um - floor, 6), round(top - floor, 6), item.permittivity))
    layers.sort()
    return [(-math.inf, layers[0][0], SILICON_PERMITTIVITY)] + layers


def _check_centres(width, centres_um):
    try:
        centres = tuple(float(value) for value in centres_um)
    except (TypeError, ValueError):
        raise ValueError(f"strip centres must be numbers in um, got {centres_um!r}") from None
    if not centres or not all(math.isfinite(value) for value in centres):
        raise ValueError(f"strip centres must be finite numbers in um, got {centres_um!r}")
    ordered = sorted(centres)
    if any(high - low <= width for low, high in zip(ordered, ordered[1:])):
        raise ValueError(f"strips of {width} um at {centres} touch or overlap")
    return centres


def solve_strips(width_um, centres_um, covered=True, grid=GRID_DENSITIES[-1], domain=DOMAIN_SIZES[-1],
                 ground=None, permittivity=None):
    """capacitance matrices of strips of one width at the given centres, in um. ground None is the
    unbounded Metal1 plane; otherwise (left, right) Metal1 pieces in um, with the stack and the silicon
    under them. permittivity maps every ITF permittivity but air's to the one solved. The box reaches
    domain / 2 times the larger of width and strip top beyond the outer strips, and domain times it up"""
    width = _width(width_um)
    centres = _check_centres(width, centres_um)
    if isinstance(grid, bool) or not (isinstance(grid, numbers.Real) and grid > 0):
        raise ValueError(f"grid density must be positive, got {grid!r}")
    if isinstance(domain, bool) or not (isinstance(domain, numbers.Real) and domain >= 2):
        raise ValueError(f"domain size must be at least 2, got {domain!r}")
    adjust = permittivity or (lambda value: value)
    section = cross_section(covered)
    bottom, top = section.strip_bottom_um, section.strip_top_um
    scale = max(width, top)
    half = width / 2
    box_top = domain * scale
    left = min(centres) - half - box_top / 2
    right = max(centres) + half + box_top / 2

    corner = min(CORNER_SIZE / grid, half / 4)
    interface = INTERFACE_SIZE / grid
    growth = GROWTH / grid
    edges = [(centre + sign * half, corner) for centre in centres for sign in (-1, 1)]
    heights = [(bottom, corner), (top, corner)]
    layers = list(section.layers)
    heights += [(low, interface) for low, _, _ in layers[1:] if low not in (bottom, top)]
    box_bottom, pieces = 0.0, []
    if ground is None:
        heights.append((0.0, interface))
    else:
        pieces = [(float(low), float(high)) for low, high in ground]
        if not pieces or any(not (math.isfinite(low) and math.isfinite(high) and high > low) for low, high in pieces):
            raise ValueError(f"ground pieces {ground!r} must each run from left to right")
        edges += [(value, corner) for piece in pieces for value in piece]
        box_bottom = -box_top
        below = lower_layers()
        heights += [(0.0, corner), (-stack.conductor("Metal1").thickness_um, corner)]
        heights += [(low, interface) for low, _, _ in below[1:]]
        layers = [(max(low, box_bottom), high, value) for low, high, value in below] + layers
    x = _axis(left, right, edges, growth)
    z = _axis(box_bottom, box_top, heights, growth)

    centre_z = 0.5 * (z[1:] + z[:-1])
    profile = np.full_like(centre_z, np.nan)
    for low, high, value in layers:
        solved = value if value in (1.0, SILICON_PERMITTIVITY) else adjust(value)
        profile[(centre_z >= low) & (centre_z < high)] = solved
    if np.isnan(profile).any():
        raise ValueError("a row of the grid lies in no layer of the stack")
    cells = np.broadcast_to(profile, (len(x) - 1, len(profile)))

    column, row = np.meshgrid(x, z, indexing="ij")
    tolerance = 1e-9
    fixed = ((row <= box_bottom + tolerance) | (row >= box_top - tolerance)
             | (column <= left + tolerance) | (column >= right - tolerance))
    metal_bottom = -stack.conductor("Metal1").thickness_um
    for low, high in pieces:
        fixed |= ((column >= low - tolerance) & (column <= high + tolerance)
                  & (row >= metal_bottom - tolerance) & (row <= tolerance))
    strips = [(np.abs(column - centre) <= half + tolerance) & (row >= bottom - tolerance) & (row <= top + tolerance)
              for centre in centres]
    for mask in strips:
        fixed |= mask
    return Strips(width, centres, bool(covered), _charges(x, z, cells, fixed, strips),
                  _charges(x, z, np.ones_like(cells), fixed, strips), len(x) * len(z))


def _charges(x, z, permittivity, fixed, strips):
    """Maxwell matrix: column i holds the charge on every strip with strip i at 1 V and the rest at 0 V"""
    stiffness = _stiffness(x, z, permittivity)
    free = np.flatnonzero(~fixed.ravel())
    held = np.flatnonzero(fixed.ravel())
    factor = splu(stiffness[free][:, free].tocsc())
    coupling = stiffness[free][:, held]
    masks = [mask.ravel() for mask in strips]
    matrix = np.empty((len(strips), len(strips)))
    for column, mask in enumerate(masks):
        phi = mask.astype(float)
        phi[free] = factor.solve(-(coupling @ phi[held]))
        charge = stiffness @ phi
        matrix[:, column] = [VACUUM_PERMITTIVITY * charge[other].sum() for other in masks]
    return 0.5 * (matrix + matrix.T)
