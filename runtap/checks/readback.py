from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from runtap.kit import stack

CONDUCTORS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


class ReadError(RuntimeError):
    pass


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def load(gds_path, top=None, error=ReadError):
    path = Path(gds_path)
    if not path.is_file():
        raise error("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"cannot read: {first_line(problem)}") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise error(f"no cell {top!r}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise error("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise error(f"several top cells ({names}), choose one with --top")
    return layout, tops[0]


class FlatView:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        return self.layout.find_layer(*stack.layer(name))

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, name):
        index = self.index(name)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def labels(self, conductor):
        return self.texts(f"{conductor}.text") + self.texts(f"{conductor}.pin")


@dataclass
class Net:
    """the drawn metal of one net, merged, by conductor, and the via cuts that join it"""
    name: str
    metals: dict
    vias: dict


def net(view, name):
    """flood fill from the labels of name through the vias"""
    metals = [view.region(f"{conductor}.drawing").merged() for conductor in CONDUCTORS]
    cuts = [view.region(f"{via}.drawing") for via in VIAS]
    pieces = [metal.interacting(view.labels(conductor).with_text(name, False))
              for conductor, metal in zip(CONDUCTORS, metals)]

    size = -1
    while size != sum(piece.count() for piece in pieces):
        size = sum(piece.count() for piece in pieces)
        for level, cut in enumerate(cuts):
            joined = cut.overlapping(pieces[level]) + cut.overlapping(pieces[level + 1])
            pieces[level] = pieces[level] | metals[level].overlapping(joined)
            pieces[level + 1] = pieces[level + 1] | metals[level + 1].overlapping(joined)

    vias = {}
    for level, (via, cut) in enumerate(zip(VIAS, cuts)):
        vias[via] = cut.overlapping(pieces[level]).overlapping(pieces[level + 1])
    return Net(name, dict(zip(CONDUCTORS, pieces)), vias)


def pin_box(view, conductor, name):
    """the pin shape on a conductor that carries the label name"""
    shapes = view.region(f"{conductor}.pin").interacting(view.labels(conductor).with_text(name, False))
    if shapes.count() != 1:
        raise ReadError(f"{shapes.count()} pin shapes labelled {name!r} on {conductor}, expected one")
    return next(iter(shapes.merged().each())).bbox()
