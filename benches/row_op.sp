row_op: collector current of every stage of tap_row at a fixed base bias
xrow in1 in2 in3 in4 c1_1 c1_2 c1_3 c1_4 c2_1 c2_2 c2_3 c2_4 c3_1 c3_2 c3_3 c3_4
+ out1 out2 out3 out4 vb1 vb2 vb3_1 vb3_2 vb3_3 vb3_4 0 tap_row

* supply and collector ammeters; the collector stubs are top-level lines and are absent here
vsupply vcc 0 {vdd}
vc1_1 vcc c1_1 0
vc1_2 vcc c1_2 0
vc1_3 vcc c1_3 0
vc1_4 vcc c1_4 0
vc2_1 vcc c2_1 0
vc2_2 vcc c2_2 0
vc2_3 vcc c2_3 0
vc2_4 vcc c2_4 0
vc3_1 vcc c3_1 0
vc3_2 vcc c3_2 0
vc3_3 vcc c3_3 0
vc3_4 vcc c3_4 0

* ideal base bias, about 0.75 mA a unit at the typical corner
vbias1 vb1 0 0.87
vbias2 vb2 0 0.87
vbias3_1 vb3_1 0 0.87
vbias3_2 vb3_2 0 0.87
vbias3_3 vb3_3 0 0.87
vbias3_4 vb3_4 0 0.87

* port terminations
rin1 in1 0 50
rin2 in2 0 50
rin3 in3 0 50
rin4 in4 0 50
rout1 out1 0 50
rout2 out2 0 50
rout3 out3 0 50
rout4 out4 0 50

.control
op
let ic1_1 = 1000 * i(vc1_1)
let ic1_2 = 1000 * i(vc1_2)
let ic1_3 = 1000 * i(vc1_3)
let ic1_4 = 1000 * i(vc1_4)
let ic2_1 = 1000 * i(vc2_1)
let ic2_2 = 1000 * i(vc2_2)
let ic2_3 = 1000 * i(vc2_3)
let ic2_4 = 1000 * i(vc2_4)
let ic3_1 = 1000 * i(vc3_1)
let ic3_2 = 1000 * i(vc3_2)
let ic3_3 = 1000 * i(vc3_3)
let ic3_4 = 1000 * i(vc3_4)
let icc_row = -1000 * i(vsupply)
print ic1_1 ic1_2 ic1_3 ic1_4
print ic2_1 ic2_2 ic2_3 ic2_4
print ic3_1 ic3_2 ic3_3 ic3_4
print icc_row
.endc
.end
