* npn13g2_ring
* written by runtap.cells.netlist from runtap.design; edit those, not this file
.subckt npn13g2_ring c b e gnd
xq1 c b e gnd npn13G2 Nx=1 le=0.9u we=0.07u
.ends
