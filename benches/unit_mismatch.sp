unit_mismatch: current ratio of two taps mirrored from one reference, for one and for four units a tap
iref vcc base 0.75m
xref base base 0 0 npn13g2_ring
vsupply vcc 0 {vdd}

* one unit a tap
va vcc ca 0
xa ca base 0 0 npn13g2_ring
vb vcc cb 0
xb cb base 0 0 npn13g2_ring

* four units a tap
vc vcc cc 0
xc1 cc base 0 0 npn13g2_ring
xc2 cc base 0 0 npn13g2_ring
xc3 cc base 0 0 npn13g2_ring
xc4 cc base 0 0 npn13g2_ring
vd vcc cd 0
xd1 cd base 0 0 npn13g2_ring
xd2 cd base 0 0 npn13g2_ring
xd3 cd base 0 0 npn13g2_ring
xd4 cd base 0 0 npn13g2_ring

.control
op
let mirror_one = i(va) / 0.75m
let ratio_one = i(va) / i(vb)
let ratio_four = i(vc) / i(vd)
print mirror_one ratio_one ratio_four
.endc
.end
