import json
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
MICRON = 1e-6


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conductor:
    name: str
    thickness_um: float
    width_min_um: float
    space_min_um: float
    sheet_ohm: float
    bottom_um: float


@dataclass(frozen=True)
class Dielectric:
    name: str
    thickness_um: float
    permittivity: float
    bottom_um: float


def kit_root(kit=KIT):
    if not isinstance(kit, str) or not kit:
        raise KitError(f"kit {kit!r} is not a kit's name")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit {kit!r} not found under PDK_ROOT ({root})")
    return path


def klayout_tech(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def layers(kit=KIT):
    """layer name such as 'Metal1.drawing' to (layer, datatype), from the kit's layer properties"""
    path = klayout_tech(kit) / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"layer properties of kit {kit!r} not found: {path}")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source)
        if not match:
            raise KitError(f"unparsed layer source {source!r} for {name!r} in {path}")
        table[name] = (int(match.group(1)), int(match.group(2)))
    if not table:
        raise KitError(f"no layers in {path}")
    return table


def layer(name, kit=KIT):
    table = layers(kit)
    if not isinstance(name, str) or name not in table:
        raise KitError(f"layer {name!r} is not in kit {kit!r}")
    return table[name]


def itf_path(kit=KIT, corner="typ"):
    path = kit_root(kit) / "libs.tech" / "parasitics" / "itf" / f"sg13g2_{corner}.itf"
    if not path.is_file():
        raise KitError(f"ITF of kit {kit!r} at corner {corner!r} not found: {path}")
    return path


def _fields(text):
    return {key.upper(): value for key, value in re.findall(r"(\w+)\s*=\s*([-\w.]+)", text)}


@lru_cache(maxsize=None)
def metal_stack(kit=KIT, corner="typ"):
    """conductors and dielectrics of the ITF, bottom up, with the height of each layer's bottom in um"""
    path = itf_path(kit, corner)
    entries = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{(.*)\}", line)
        if match:
            entries.append((match.group(1), match.group(2), _fields(match.group(3))))
    if not entries:
        raise KitError(f"no stack layers in {path}")

    # the ITF lists the stack top down; a conductor is embedded at the bottom of the
    # dielectric listed above it and adds no height of its own
    height = 0.0
    stack = []
    for kind, name, fields in reversed(entries):
        try:
            thickness = float(fields["THICKNESS"])
            if kind == "CONDUCTOR":
                item = Conductor(name, thickness, float(fields["WMIN"]), float(fields["SMIN"]),
                                 float(fields["RPSQ"]), height)
            else:
                item = Dielectric(name, thickness, float(fields["ER"]), height)
        except (KeyError, ValueError) as error:
            raise KitError(f"unparsed ITF entry {name!r} in {path}: {error}") from None
        stack.append(item)
        if kind == "DIELECTRIC":
            height += thickness
    return tuple(stack)


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    ohms: float
    area_um2: float


@lru_cache(maxsize=None)
def vias(kit=KIT, corner="typ"):
    """the ITF's via layers with their resistance per via"""
    path = itf_path(kit, corner)
    found = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*VIA\s+(\w+)\s*\{(.*)\}", line)
        if not match:
            continue
        fields = _fields(match.group(2))
        try:
            found.append(Via(match.group(1), fields["FROM"], fields["TO"], float(fields["RPV"]),
                             float(fields["AREA"])))
        except (KeyError, ValueError) as error:
            raise KitError(f"unparsed ITF via {match.group(1)!r} in {path}: {error}") from None
    if not found:
        raise KitError(f"no via layers in {path}")
    return tuple(found)


def conductor(name, kit=KIT, corner="typ"):
    for item in metal_stack(kit, corner):
        if isinstance(item, Conductor) and item.name == name:
            return item
    raise KitError(f"conductor {name!r} is not in the ITF of kit {kit!r}")


@lru_cache(maxsize=None)
def rules(kit=KIT):
    """the kit's DRC rule values in um, by rule name such as 'TM2_a'"""
    path = klayout_tech(kit) / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise KitError(f"rule values of kit {kit!r} not found: {path}")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise KitError(f"unparsed rule values in {path}: {error}") from None
    return table


def rule(name, kit=KIT):
    table = rules(kit)
    if not isinstance(name, str) or name not in table:
        raise KitError(f"rule {name!r} is not in kit {kit!r}")
    return float(table[name])
