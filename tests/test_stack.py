from pathlib import Path

import pytest

from runtap import stack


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


def test_garbled_itf_fails(tmp_path, monkeypatch):
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf"
    kit.mkdir(parents=True)
    (kit / "sg13g2_typ.itf").write_text("CONDUCTOR Metal1 {THICKNESS=abc WMIN=0.16}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    stack.metal_stack.cache_clear()
    try:
        with pytest.raises(stack.KitError, match="Metal1"):
            stack.metal_stack()
    finally:
        stack.metal_stack.cache_clear()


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
def test_garbled_itf_vias_fail(tmp_path, monkeypatch, text, message):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "parasitics" / "itf"
    folder.mkdir(parents=True)
    (folder / "sg13g2_typ.itf").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    stack.vias.cache_clear()
    try:
        with pytest.raises(stack.KitError, match=message):
            stack.vias()
    finally:
        stack.vias.cache_clear()


def kit_folder(root, *parts):
    folder = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / Path(*parts)
    folder.mkdir(parents=True)
    return folder


def test_kit_without_rule_values_fails(tmp_path, monkeypatch):
    kit_folder(tmp_path, "drc", "rule_decks")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    stack.rules.cache_clear()
    try:
        with pytest.raises(stack.KitError, match="rule values"):
            stack.rules()
    finally:
        stack.rules.cache_clear()


def test_layer_file_without_layers_fails(tmp_path, monkeypatch):
    folder = kit_folder(tmp_path)
    (folder / "sg13g2.lyp").write_text("<layer-properties>\n <properties><name>Metal1.drawing</name></properties>\n"
                                       "</layer-properties>\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    stack.layers.cache_clear()
    try:
        with pytest.raises(stack.KitError, match="no layers"):
            stack.layers()
    finally:
        stack.layers.cache_clear()
