* gallery
* written by runtap.netlist from runtap.gallery; edit that, not this file
.subckt gallery ms1 ms2 ms3 ms4 ms5 ms6 mn1 mn2 c b e gnd
xq1 c b e gnd npn13G2 Nx=1 le=0.9u we=0.07u
.ends
