from dataclasses import dataclass

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import splu

from runtap.kit import stack
from runtap.checks.readback import CONDUCTORS, VIAS

# a via edge costs no lateral length; csgraph drops edges of exactly zero weight
VERTICAL_UM = 1e-9


class MeshError(RuntimeError):
    pass


@dataclass(frozen=True)
class Terminal:
    """the cells of a net on one conductor inside a box, taken as one equipotential node"""
    name: str
    conductor: str
    box: db.Box


def _boxes(region, where):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            corner = polygon.bbox().p1
            raise MeshError(f"non-Manhattan shape on {where} near ({corner.x}, {corner.y}) dbu")
        boxes.append(polygon.bbox())
    return boxes


def _refine(lines, step):
    """the given grid lines with more inserted so that no interval exceeds step"""
    lines = np.unique(np.asarray(lines, dtype=np.int64))
    out = [lines[:1]]
    for low, high in zip(lines[:-1], lines[1:]):
        parts = int(np.ceil((high - low) / step))
        out.append(low + np.round(np.arange(1, parts + 1) * (high - low) / parts).astype(np.int64))
    return np.concatenate(out)


class Mesh:
    """a rectilinear finite-volume grid of a net's metal and vias, with its terminals merged into nodes"""

    def __init__(self, net, terminals, dbu=0.001, step_um=0.25, kit=stack.KIT):
        if not terminals:
            raise MeshError("no terminals")
        names = [terminal.name for terminal in terminals]
        if len(set(names)) != len(names):
            raise MeshError("terminal names repeat")
        self.names = names

        metals = {conductor: _boxes(net.metals.get(conductor, db.Region()), conductor) for conductor in CONDUCTORS}
        cuts = {via: _boxes(net.vias.get(via, db.Region()), via) for via in VIAS}
        every = [box for boxes in metals.values() for box in boxes] + [box for boxes in cuts.values() for box in boxes]
        if not every:
            raise MeshError(f"net {net.name!r} has no metal")
        every += [terminal.box for terminal in terminals]
        step = max(1, int(round(step_um / dbu)))
        xs = _refine([edge for box in every for edge in (box.left, box.right)], step)
        ys = _refine([edge for box in every for edge in (box.bottom, box.top)], step)
        dx = np.diff(xs) * dbu
        dy = np.diff(ys) * dbu
        shape = (len(dx), len(dy))

        def span(box):
            return (slice(np.searchsorted(xs, box.left), np.searchsorted(xs, box.right)),
                    slice(np.searchsorted(ys, box.bottom), np.searchsorted(ys, box.top)))

        # cells of every conductor, and the half cell on each side of every lateral edge
        ids = {}
        count = 0
        lateral = []
        for conductor in CONDUCTORS:
            if not metals[conductor]:
                continue
            mask = np.zeros(shape, dtype=bool)
            for box in metals[conductor]:
                mask[span(box)] = True
            numbers = np.full(shape, -1, dtype=np.int64)
            numbers[mask] = count + np.arange(mask.sum())
            count += int(mask.sum())
            ids[conductor] = numbers
            sheet = stack.conductor(conductor, kit).sheet_ohm

            both = mask[:-1, :] & mask[1:, :]
            lateral.append((numbers[:-1, :][both], numbers[1:, :][both],
                            np.broadcast_to(dx[:-1, None] / 2, both.shape)[both],
                            np.broadcast_to(dx[1:, None] / 2, both.shape)[both],
                            np.broadcast_to(dy[None, :], both.shape)[both] / sheet))
            both = mask[:, :-1] & mask[:, 1:]
            lateral.append((numbers[:, :-1][both], numbers[:, 1:][both],
                            np.broadcast_to(dy[None, :-1] / 2, both.shape)[both],
                            np.broadcast_to(dy[None, 1:] / 2, both.shape)[both],
                            np.broadcast_to(dx[:, None], both.shape)[both] / sheet))

        # each cut is a node joined to the cells above and below it in proportion to their area
        area = dx[:, None] * dy[None, :]
        vertical = []
        for via in stack.vias(kit):
            if via.name not in cuts or via.lower not in ids or via.upper not in ids:
                continue
            for box in cuts[via.name]:
                # the ITF gives one resistance per via of its area
                ohms = via.ohms * via.area_um2 / (box.area() * dbu * dbu)
                node = count
                count += 1
                for conductor in (via.lower, via.upper):
                    cells = ids[conductor][span(box)]
                    shares = area[span(box)][cells >= 0]
                    cells = cells[cells >= 0]
                    if cells.size == 0:
                        raise MeshError(f"{via.name} cut at ({box.left}, {box.bottom}) dbu touches no {conductor}")
                    vertical.append((cells, np.full(cells.size, node), 2.0 / ohms * shares / shares.sum()))

        # terminals become nodes 0 to n - 1
        merged = np.full(count, -1, dtype=np.int64)
        for number, terminal in enumerate(terminals):
            if terminal.conductor not in ids:
                raise MeshError(f"terminal {terminal.name} is on {terminal.conductor}, where the net has no metal")
            cells = ids[terminal.conductor][span(terminal.box)]
            cells = cells[cells >= 0]
            if cells.size == 0:
                raise MeshError(f"terminal {terminal.name} touches no {terminal.conductor} of the net")
            if np.any(merged[cells] >= 0):
                raise MeshError(f"terminal {terminal.name} overlaps another terminal")
            merged[cells] = number
        rest = merged < 0
        merged[rest] = len(terminals) + np.arange(rest.sum())
        self.size = len(terminals) + int(rest.sum())

        # a terminal is equipotential up to its edge, so an edge into it spans only the outer half cell
        pieces = [(merged[low], merged[high], values, np.full(low.size, VERTICAL_UM))
                  for low, high, values in vertical]
        for low, high, low_half, high_half, squares in lateral:
            low, high = merged[low], merged[high]
            pitch = (np.where(low < len(terminals), 0.0, low_half)
                     + np.where(high < len(terminals), 0.0, high_half))
            touching = (pitch == 0) & (low != high)
            if np.any(touching):
                index = np.flatnonzero(touching)[0]
                raise MeshError(f"terminals {names[low[index]]} and {names[high[index]]} touch")
            pieces.append((low, high, squares / np.where(pitch > 0, pitch, 1.0), pitch))
        first, second, conductance, length = (np.concatenate(column) for column in zip(*pieces))
        keep = first != second
        self.edges = (first[keep], second[keep], conductance[keep], length[keep])

    def _matrix(self, values):
        first, second = self.edges[0], self.edges[1]
        rows = np.concatenate([first, second])
        columns = np.concatenate([second, first])
        return sparse.coo_matrix((np.concatenate([values, values]), (rows, columns)),
                                 shape=(self.size, self.size)).tocsr()

    def _reachable(self, matrix, reference):
        if reference not in self.names:
            raise MeshError(f"no terminal {reference!r}")
        start = self.names.index(reference)
        _, labels = csgraph.connected_components(matrix, directed=False)
        for number, name in enumerate(self.names):
            if labels[number] != labels[start]:
                raise MeshError(f"terminal {name} has no metal path to {reference}")
        return np.flatnonzero(labels == labels[start])

    def conductances(self, reference):
        """the conductance matrix in S of the other terminals with reference as ground, in their order"""
        laplacian = self._matrix(self.edges[2])
        nodes = self._reachable(laplacian, reference)
        laplacian = sparse.diags(np.asarray(laplacian.sum(axis=1)).ravel()) - laplacian
        laplacian = laplacian.tocsr()[nodes][:, nodes].tocsc()

        # kron reduction onto the terminals, which lead the node numbering
        count = len(self.names)
        inner = laplacian[count:, count:]
        coupling = laplacian[count:, :count].toarray()
        reduced = laplacian[:count, :count].toarray()
        if inner.shape[0]:
            reduced -= laplacian[:count, count:] @ splu(inner).solve(coupling)
        keep = [number for number, name in enumerate(self.names) if name != reference]
        return reduced[np.ix_(keep, keep)], [self.names[number] for number in keep]

    def resistances(self, reference):
        """each terminal's resistance to reference in ohm, with every other terminal open"""
        matrix, names = self.conductances(reference)
        return dict(zip(names, np.diag(np.linalg.inv(matrix))))

    def lengths(self, reference):
        """each terminal's shortest lateral path through the metal to reference, in um"""
        graph = self._matrix(self.edges[3])
        self._reachable(graph, reference)
        distances = csgraph.dijkstra(graph, directed=False, indices=self.names.index(reference))
        return {name: float(distances[number]) for number, name in enumerate(self.names) if name != reference}

