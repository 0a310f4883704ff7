* rterm
* written by runtap.cells.netlist from runtap.cells.passives; edit that, not this file
.subckt rterm a gnd
xr1 a gnd gnd rppd w=6.8u l=1u b=0
.ends
