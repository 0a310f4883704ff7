import sys
import tempfile
from functools import lru_cache

import klayout.db as db

from runtap.kit import stack


@lru_cache(maxsize=None)
def device_library(kit=stack.KIT):
    """the kit's SG13_dev PCell library, loaded from its KLayout Python modules"""
    python = stack.klayout_tech(kit) / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not path.is_dir():
            raise stack.KitError(f"PCell modules of kit {kit!r} not found: {path}")
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # the kit writes each module, preprocessed, to the temporary folder under a fixed name and removes it after
    # loading, so processes that load at once remove each other's files; each load gets a folder of its own
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="runtap-kit-") as folder:
        tempfile.tempdir = folder
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise stack.KitError(f"kit {kit!r} did not register the SG13_dev library")
    return library


def new_layout():
    device_library()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def pcell(layout, name, **parameters):
    """a kit device PCell; values are passed as the kit expects them, such as '0.5u'"""
    device_library()
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise stack.KitError(f"SG13_dev has no PCell {name!r}")
    return cell


def um(value):
    return f"{value:.4g}u"
