import pytest

from runtap.kit import stack


def test_layers_come_from_the_kit():
    assert stack.layer("TopMetal2.drawing") == (134, 0)
    assert stack.layer("Metal1.text") == (8, 25)


def test_unknown_layer_fails():
    with pytest.raises(stack.KitError, match="Metal9.drawing"):
        stack.layer("Metal9.drawing")


def test_unknown_kit_fails():
    with pytest.raises(stack.KitError, match="nokit"):
        stack.layers("nokit")
    with pytest.raises(stack.KitError, match="nokit"):
        stack.metal_stack("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(stack.KitError, match="PDK_ROOT"):
        stack.kit_root()


def test_topmetal2_height_matches_the_plan():
    # 9.73 um of oxide between the top of Metal1 and the bottom of TopMetal2
    metal1 = stack.conductor("Metal1")
    top = stack.conductor("TopMetal2")
    assert top.bottom_um - metal1.bottom_um - metal1.thickness_um == pytest.approx(9.73, abs=1e-6)
    assert top.thickness_um == 3.0
    assert top.sheet_ohm == 0.011
    assert top.width_min_um == stack.rule("TM2_a")


def test_cover_above_topmetal2():
    top = stack.conductor("TopMetal2")
    above = [item for item in stack.metal_stack() if item.bottom_um >= top.bottom_um
             and isinstance(item, stack.Dielectric)]
    assert [item.name for item in above] == ["oxTopMetal2", "oxTopMetal2", "nitTop", "air"]
    assert sum(item.thickness_um for item in above[:2]) == top.thickness_um
    assert above[2].permittivity == 6.6


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """a kit folder of the project's own under a PDK_ROOT of this test only"""
    caches = (stack.layers, stack.metal_stack, stack.vias, stack.rules)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for cache in caches:
        cache.cache_clear()
    yield tmp_path / "ihp-sg13g2" / "libs.tech"
    for cache in caches:
        cache.cache_clear()


def kit_file(folder, *parts, text=None):
    path = folder.joinpath(*parts)
    path.parent.mkdir(parents=True, exist_ok=True)
    if text is not None:
        path.write_text(text)
    return path


def test_garbled_itf_fails(fake_kit):
    kit_file(fake_kit, "parasitics", "itf", "sg13g2_typ.itf", text="CONDUCTOR Metal1 {THICKNESS=abc WMIN=0.16}\n")
    with pytest.raises(stack.KitError, match="Metal1"):
        stack.metal_stack()


def test_unknown_rule_fails():
    assert stack.rule("TM1_b") == 1.64
    with pytest.raises(stack.KitError, match="TM9_a"):
        stack.rule("TM9_a")


def test_vias_come_from_the_itf():
    found = {via.name: via for via in stack.vias()}
    assert found["TopVia2"].ohms == 1.1
    assert (found["Via1"].lower, found["Via1"].upper) == ("Metal1", "Metal2")
    with pytest.raises(stack.KitError, match="nokit"):
        stack.vias("nokit")


@pytest.mark.parametrize("text, message", [
    ("VIA TopVia2 { FROM=TopMetal1 TO=TopMetal2 AREA=0.81 }\n", "unparsed ITF via"),
    ("VIA TopVia2 { FROM=TopMetal1 TO=TopMetal2 RPV=low }\n", "unparsed ITF via"),
    ("CONDUCTOR Metal1 { THICKNESS=0.42 }\n", "no via layers"),
])
def test_garbled_itf_vias_fail(fake_kit, text, message):
    kit_file(fake_kit, "parasitics", "itf", "sg13g2_typ.itf", text=text)
    with pytest.raises(stack.KitError, match=message):
        stack.vias()


def test_kit_without_rule_values_fails(fake_kit):
    kit_file(fake_kit, "klayout", "tech", "drc", "rule_decks", "other.json", text="{}")
    with pytest.raises(stack.KitError, match="rule values"):
        stack.rules()


def test_layer_file_without_layers_fails(fake_kit):
    kit_file(fake_kit, "klayout", "tech", "sg13g2.lyp",
             text="<layer-properties>\n <properties><name>Metal1.drawing</name></properties>\n</layer-properties>\n")
    with pytest.raises(stack.KitError, match="no layers"):
        stack.layers()


@pytest.mark.parametrize("kit", [None, "", 5])
def test_kit_other_than_a_name_fails(kit):
    with pytest.raises(stack.KitError, match="is not a kit's name"):
        stack.kit_root(kit)


@pytest.mark.parametrize("name", [None, ["TopMetal2.drawing"], 134])
def test_layer_or_rule_other_than_a_name_fails(name):
    with pytest.raises(stack.KitError, match="is not in kit"):
        stack.layer(name)
    with pytest.raises(stack.KitError, match="is not in kit"):
        stack.rule(name)
