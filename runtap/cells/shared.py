from runtap.cells import npn

NOTICE = "* written by runtap.cells.netlist from runtap.design; edit those, not this file"


def npn_instance(name, collector, base, emitter, ground, nx):
    return (f"x{name} {collector} {base} {emitter} {ground} npn13G2 Nx={nx} "
            f"le={npn.EMITTER_LENGTH_UM}u we={npn.EMITTER_WIDTH_UM}u")
