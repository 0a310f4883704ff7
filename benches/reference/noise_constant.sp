noise_constant: Appendix B reference case, constant-Z0 delay line, ideal elements
* written by runtap.analysis.reference from its reference cases; edit those, not this file
.options temp=16.85 tnom=16.85

* source and delay line
vsource in 0 dc 0 ac 1
rsource in tap1 30
t1 tap1 0 tap2 0 z0=50 f=1.4e+11 nl=1
t2 tap2 0 tap3 0 z0=50 f=1.4e+11 nl=1
t3 tap3 0 tap4 0 z0=50 f=1.4e+11 nl=1
rterm tap4 0 50

* weighting amplifiers
x1 tap1 w1 wamp
x2 tap2 w2 wamp
x3 tap3 w3 wamp
x4 tap4 w4 wamp

* combiner tree
xsum1_1 w1 w2 sum1_1 wilkinson
xsum1_2 w3 w4 sum1_2 wilkinson
xsum2_1 sum1_1 sum1_2 out wilkinson
rload out 0 50 noisy=0

.subckt wamp tap out
lin tap 0 1.34e-10
cin tap b 1.43e-14
vrb b bx dc 0 ac 0
rb bx bi 40
cbe bi 0 5e-14
* dc path for the floating base
rdc bi 0 1e12 noisy=0
gm c 0 bi 0 0.07
ro c 0 500 noisy=0
co c 0 1.5e-14
lout c 0 5.9e-11
cout c out 7.7e-15
rshot shot 0 16.6602
vshot shot 0 0
fshot c 0 vshot 1
.ends

.subckt wilkinson a b sum
ta sum 0 a 0 z0=70.7107 f=1.4e+11 nl=0.25
tb sum 0 b 0 z0=70.7107 f=1.4e+11 nl=0.25
riso a b 100 noisy=0
.ends

.control
* termination noise at each tap
noise v(tap1) vsource lin 1 1.4e+11 1.4e+11 1
let figure = onoise_rterm
echo "figure tap1_termination $&figure"
noise v(tap2) vsource lin 1 1.4e+11 1.4e+11 1
let figure = onoise_rterm
echo "figure tap2_termination $&figure"
noise v(tap3) vsource lin 1 1.4e+11 1.4e+11 1
let figure = onoise_rterm
echo "figure tap3_termination $&figure"
noise v(tap4) vsource lin 1 1.4e+11 1.4e+11 1
let figure = onoise_rterm
echo "figure tap4_termination $&figure"
* noise across c_be of tap 1
noise v(x1.bi) vsource lin 1 1.4e+11 1.4e+11 1
let figure = onoise_rterm
echo "figure be_termination $&figure"
let figure = onoise_r.x1.rb
echo "figure be_own $&figure"
let figure = onoise_r.x2.rb
echo "figure be_other2 $&figure"
let figure = onoise_r.x3.rb
echo "figure be_other3 $&figure"
let figure = onoise_r.x4.rb
echo "figure be_other4 $&figure"
* output noise
noise v(out) vsource lin 1 1.4e+11 1.4e+11 1
let figure = onoise_spectrum
echo "figure out_total $&figure"
let figure = onoise_rsource
echo "figure out_source $&figure"
let figure = onoise_r.x1.rb^2 + onoise_r.x2.rb^2 + onoise_r.x3.rb^2 + onoise_r.x4.rb^2
echo "figure out_base $&figure"
let figure = onoise_r.x1.rshot^2 + onoise_r.x2.rshot^2 + onoise_r.x3.rshot^2 + onoise_r.x4.rshot^2
echo "figure out_shot $&figure"
let figure = onoise_rterm^2
echo "figure out_termination $&figure"
* correlation of the two base-noise paths, from an ac source in series with r_b of tap 1
alter vsource acmag=0
alter v.x1.vrb acmag=1
ac lin 1 1.4e+11 1.4e+11
let own = v(x1.bi)
let other = v(x2.bi)
let correlation = own * conj(other) / (mag(own) * mag(other))
let figure = real(correlation)
echo "figure correlation_real $&figure"
let figure = imag(correlation)
echo "figure correlation_imag $&figure"
.endc
.end
