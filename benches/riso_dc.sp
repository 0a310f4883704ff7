riso_dc: resistance of the Wilkinson isolation resistor between its pins at 1 mA
xdut a 0 0 riso
itest 0 a dc 1m

.control
op
let ohms = v(a) / 1m
print ohms
.endc
.end
