import sys
from pathlib import Path

import klayout.db as db

from runtap import design
from runtap.cells import gallery, netlist, npn, tap_row
from runtap.kit import devices, files, inputs


def drawn(parameters=design.DEFAULT):
    layouts = {}
    for name, draw in (("npn13g2_ring", lambda layout: npn.npn13g2_ring(layout)),
                       ("tap_row", lambda layout: tap_row.tap_row(layout, parameters)),
                       ("gallery", lambda layout: gallery.gallery(layout)),
                       *netlist.LUMPED.items()):
        layout = devices.new_layout()
        draw(layout)
        layouts[name] = layout
    return layouts


def write(folder, parameters=design.DEFAULT):
    # every cell is drawn before any file is written, so that a failed draw leaves no new file behind; without
    # timestamps an unchanged cell writes the same bytes and keeps its file
    layouts = drawn(parameters)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    for name, layout in layouts.items():
        partial = files.partial_path(folder / f"{name}.gds")
        layout.write(str(partial), options)
        files.replace(partial, folder / f"{name}.gds")


if __name__ == "__main__":
    inputs.one_line_errors("runtap.cells.build")
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
