* rterm at a tenth of its value, which the weight solver must refuse
.subckt rterm a gnd
r1 a gnd 5
.ends rterm
