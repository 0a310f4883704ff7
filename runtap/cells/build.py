import sys
from pathlib import Path

from runtap import design
from runtap.cells import gallery, netlist, npn, tap_row
from runtap.kit import devices


def write(folder, parameters=design.DEFAULT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in (("npn13g2_ring", lambda layout: npn.npn13g2_ring(layout)),
                       ("tap_row", lambda layout: tap_row.tap_row(layout, parameters)),
                       ("gallery", lambda layout: gallery.gallery(layout))):
        layout = devices.new_layout()
        draw(layout)
        layout.write(str(folder / f"{name}.gds"))
    for name, draw in netlist.LUMPED.items():
        layout = devices.new_layout()
        draw(layout)
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
