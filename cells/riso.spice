* riso
* written by runtap.cells.netlist from runtap.cells.passives; edit that, not this file
.subckt riso a b gnd
xr1 a b gnd rppd w=3.39u l=1u b=0
.ends
