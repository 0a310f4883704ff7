import klayout.db as db
import numpy as np
import pytest

from runtap.checks import readback
from runtap.kit import stack
from runtap.checks.mesh import Mesh, MeshError, Terminal

METAL1 = stack.conductor("Metal1").sheet_ohm
METAL2 = stack.conductor("Metal2").sheet_ohm
VIA1 = {via.name: via for via in stack.vias()}["Via1"].ohms


def box(x0, y0, x1, y1):
    return db.Box(*(round(value * 1000) for value in (x0, y0, x1, y1)))


def region(*boxes):
    return db.Region([box(*item) for item in boxes])


def bar_net(*metal1, metal2=(), cuts=()):
    return readback.Net("n", {"Metal1": region(*metal1), "Metal2": region(*metal2)}, {"Via1": region(*cuts)})


def ends(length, width=1.0):
    return [Terminal("a", "Metal1", box(0, 0, 0.5, width)), Terminal("b", "Metal1", box(length - 0.5, 0, length, width))]


@pytest.mark.parametrize("width", [1.0, 2.0])
def test_bar_is_its_squares(width):
    mesh = Mesh(bar_net((0, 0, 20, width)), ends(20, width))
    assert mesh.resistances("b")["a"] == pytest.approx(METAL1 * 19 / width, rel=1e-3)


def test_via_joins_two_bars():
    # closed form: the two bars to the cut's centre and one Via1
    net = bar_net((0, 0, 10, 1), metal2=[(9, 0, 19, 1)], cuts=[(9.405, 0.405, 9.595, 0.595)])
    terminals = [Terminal("a", "Metal1", box(0, 0, 0.5, 1)), Terminal("b", "Metal2", box(18.5, 0, 19, 1))]
    closed_form = METAL1 * 9.0 + VIA1 + METAL2 * 9.0
    assert Mesh(net, terminals).resistances("b")["a"] == pytest.approx(closed_form, rel=0.02)


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_shared_rail(order):
    places = {"near": 5.0, "far": 15.0}
    terminals = [Terminal(name, "Metal1", box(places[name], 0, places[name] + 0.5, 1)) for name in order]
    terminals.append(Terminal("gnd", "Metal1", box(0, 0, 0.5, 1)))
    mesh = Mesh(bar_net((0, 0, 20, 1)), terminals)
    resistances = mesh.resistances("gnd")
    assert resistances["near"] == pytest.approx(METAL1 * 4.5, rel=1e-3)
    # the open near terminal still shorts its own 0.5 um of the rail
    assert resistances["far"] == pytest.approx(METAL1 * 14.0, rel=1e-3)

    matrix, names = mesh.conductances("gnd")
    assert names == list(order)
    assert np.allclose(matrix, matrix.T)
    assert matrix[0, 1] < 0


def test_path_hugs_the_inner_corner():
    net = bar_net((0, 0, 10, 1), (9, 0, 10, 6))
    terminals = [Terminal("a", "Metal1", box(0, 0, 0.5, 1)), Terminal("b", "Metal1", box(9, 5.5, 10, 6))]
    assert Mesh(net, terminals).lengths("b")["a"] == pytest.approx(8.5 + 4.5, abs=0.3)


def test_read_net_through_a_via(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, item in (("Metal1.drawing", (0, 0, 10, 1)), ("Metal2.drawing", (9, 0, 19, 1)),
                       ("Via1.drawing", (9.405, 0.405, 9.595, 0.595)), ("Metal1.drawing", (0, 3, 10, 4))):
        top.shapes(layout.layer(*stack.layer(name))).insert(box(*item))
    top.shapes(layout.layer(*stack.layer("Metal2.text"))).insert(db.Text("n", 18000, 500))
    path = tmp_path / "net.gds"
    layout.write(str(path))

    view = readback.FlatView(*readback.load(path))
    net = readback.net(view, "n")
    assert net.metals["Metal1"].count() == 1
    assert net.vias["Via1"].count() == 1
    terminals = [Terminal("a", "Metal1", box(0, 0, 0.5, 1)), Terminal("b", "Metal2", box(18.5, 0, 19, 1))]
    assert Mesh(net, terminals).resistances("b")["a"] > VIA1


@pytest.mark.parametrize("terminals, message", [
    ([Terminal("a", "Metal1", box(0, 3, 0.5, 4)), Terminal("b", "Metal1", box(19.5, 0, 20, 1))], "touches no Metal1"),
    ([Terminal("a", "Metal2", box(0, 0, 0.5, 1)), Terminal("b", "Metal1", box(19.5, 0, 20, 1))], "on Metal2"),
    ([Terminal("a", "Metal1", box(0, 0, 1, 1)), Terminal("b", "Metal1", box(0.5, 0, 2, 1))], "overlaps"),
    ([Terminal("a", "Metal1", box(0, 0, 1, 1)), Terminal("b", "Metal1", box(1, 0, 2, 1))], "touch"),
    ([Terminal("a", "Metal1", box(0, 0, 1, 1)), Terminal("a", "Metal1", box(5, 0, 6, 1))], "repeat"),
    ([], "no terminals"),
])
def test_bad_terminals_fail(terminals, message):
    with pytest.raises(MeshError, match=message):
        Mesh(bar_net((0, 0, 20, 1)), terminals)


def test_unknown_reference_fails():
    mesh = Mesh(bar_net((0, 0, 20, 1)), ends(20))
    with pytest.raises(MeshError, match="no terminal 'c'"):
        mesh.resistances("c")
    with pytest.raises(MeshError, match="no terminal 'c'"):
        mesh.lengths("c")


def test_open_return_fails():
    terminals = [Terminal("a", "Metal1", box(0, 3, 0.5, 4)), Terminal("b", "Metal1", box(19.5, 0, 20, 1))]
    mesh = Mesh(bar_net((0, 0, 20, 1), (0, 3, 10, 4)), terminals)
    with pytest.raises(MeshError, match="a has no metal path to b"):
        mesh.resistances("b")
    with pytest.raises(MeshError, match="no metal path"):
        mesh.lengths("b")


def test_empty_net_fails():
    with pytest.raises(MeshError, match="no metal"):
        Mesh(bar_net(), ends(20))


def test_diagonal_metal_fails():
    net = readback.Net("n", {"Metal1": db.Region(db.Polygon([db.Point(0, 0), db.Point(20000, 0),
                                                              db.Point(21000, 1000), db.Point(0, 1000)]))}, {})
    with pytest.raises(MeshError, match="non-Manhattan"):
        Mesh(net, ends(20))
