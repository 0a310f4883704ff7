rterm_dc: resistance of the delay-line termination, from its pin to ground at 1 mA
xdut a 0 rterm
itest 0 a dc 1m

.control
op
let ohms = v(a) / 1m
print ohms
.endc
.end
