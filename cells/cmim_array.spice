* cmim_array
* written by runtap.cells.netlist from runtap.cells.passives; edit that, not this file
.subckt cmim_array a b gnd
xc1 a b cap_cmim w=5u l=5u
xc2 a b cap_cmim w=5u l=5u
xc3 a b cap_cmim w=5u l=5u
xc4 a b cap_cmim w=5u l=5u
.ends
