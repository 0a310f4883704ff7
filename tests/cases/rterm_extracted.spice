* rterm, extracted by Magic
.subckt rterm a gnd
X0 gnd__label1xt1 a__label0xt0 gnd__label1xt0 rppd l=1u w=6.8u b=0 postsim=1
Rw0 a a__label0xn0 0.137193
Rw1 a__label0xn0 a__label0xn5 0.26693
Rw2 a__label0xn0 a__label0xn18 26.1065
Rw3 a__label0xn0 a__label0xt0 152.342
Rw4 a__label0xn0 a__label0xn31 1.31124
Rw5 a__label0xn5 a__label0xt0 414.868
Rw6 a__label0xn18 a__label0xn5 0.80568
Rw7 a__label0xn18 a__label0xt0 5.23166
Rw8 a__label0xn18 a__label0xn31 0.395511
Rw9 a__label0xn31 a__label0xt0 0.949902
Rw10 a__label0xn31 a__label0xn5 31.3639
Rw11 gnd gnd__label1xt1 1.54578
Rw12 gnd gnd__label1xt0 3144.42
Rw13 gnd__label1xt0 gnd__label1xt1 3223.05
Cw0 a__label0xn0 gnd 1.49333e-15
Cw1 a__label0xn0 net_0_0 8.02375e-17
Cw2 a__label0xn18 gnd 1.49333e-15
Cw3 a__label0xn18 net_0_0 8.02375e-17
Cw4 a__label0xn31 gnd 1.49333e-15
Cw5 a__label0xn31 net_0_0 8.02375e-17
Cw6 a__label0xn5 gnd 1.49333e-15
Cw7 a__label0xn5 net_0_0 8.02375e-17
Cw8 gnd net_0_0 1.01664e-15
Rfloat0 net_0_0 0 1e15
.ends rterm
