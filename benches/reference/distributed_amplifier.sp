distributed_amplifier: two sections of an ideal source-degenerated transistor on constant-k gate and drain lines
* after "Distributed amplifier with source degeneration, worked example (Problem 8 of a course problem set)"
* element values follow from its givens in the same steps as runtap.analysis.distributed, not written by it
.param pi=3.141592653589793
.param f_bragg=126e9 z0=50 f_t=200e9
.param ratio={(2*f_bragg/f_t)*(2*f_bragg/f_t) - 1}
.param c_gs_tilde={1/(pi*z0*f_bragg)}
.param c_gs={c_gs_tilde*(1 + ratio)}
.param g_m={2*pi*f_t*c_gs}
.param r_i={0.5/g_m}
.param r_ds={8/g_m}
.param c_s={c_gs/ratio}
.param r_s={ratio/g_m}
.param l_line={c_gs_tilde*z0*z0}

.subckt degenerated gate drain
ri gate inner {r_i}
cgs inner source {c_gs}
gm drain source inner source {g_m}
rds drain source {r_ds}
rs source 0 {r_s}
cs source 0 {c_s}
.ends

* transistor alone, Y11 with the drain shorted and Y22 with the gate shorted
vy11 gate11 0 dc 0 ac 1
vshort11 drain11 0 dc 0
x11 gate11 drain11 degenerated
vshort22 gate22 0 dc 0
vy22 drain22 0 dc 0 ac 1
x22 gate22 drain22 degenerated

* port 1 and gate line
vemf emf 0 dc 0 ac 1
rport1 emf in {z0}
lgate0 in gate1 {l_line/2}
lgate1 gate1 gate2 {l_line}
lgate2 gate2 gate_end {l_line/2}
rgate gate_end 0 {z0}

* drain line and port 2
* the example gives no drain capacitance, so each tap gets c_gs_tilde and both lines match
rdrain drain_start 0 {z0}
ldrain0 drain_start drain1 {l_line/2}
ldrain1 drain1 drain2 {l_line}
ldrain2 drain2 out {l_line/2}
cdrain1 drain1 0 {c_gs_tilde}
cdrain2 drain2 0 {c_gs_tilde}
rport2 out 0 {z0}

* sections
x1 gate1 drain1 degenerated
x2 gate2 drain2 degenerated

.control
ac lin 2491 1G 250G

* conductances
let g11 = real(-i(vy11))
let g22 = real(-i(vy22))
let difference = g11 - g22
meas ac f_cross when difference=0 rise=1
meas ac g11_bragg find g11 at=126G
meas ac g22_bragg find g22 at=126G
let c22 = imag(-i(vy22))/(2*pi*frequency)
meas ac c22_bragg find c22 at=126G

* gain
let s21_db = db(2*v(out))
meas ac s21_low_db find s21_db at=1G
let drop = s21_db - s21_low_db + 3
meas ac f_3db when drop=0 fall=1

echo "figure f_cross $&f_cross"
echo "figure g11_bragg $&g11_bragg"
echo "figure g22_bragg $&g22_bragg"
echo "figure c22_bragg $&c22_bragg"
echo "figure s21_low_db $&s21_low_db"
echo "figure f_3db $&f_3db"
.endc
.end
