cmim_ac: capacitance of the cmim array at 140 GHz, between its plates and from its top plate to ground
vtop a 0 dc 0 ac 1
vbottom b 0 dc 0
xdut a b 0 cmim_array

.control
ac lin 1 140G 140G
let omega = 2 * pi * 140e9
let series_ff = real(1e15 * imag(i(vbottom)) / omega)
let input_ff = real(-1e15 * imag(i(vtop)) / omega)
print series_ff input_ff
.endc
.end
