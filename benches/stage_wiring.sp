stage_wiring: a five-unit last stage with and without the wiring inductance of the tap row
.param lemit=0
.param lbase={lemit > 0 ? 12p : 0}
.param lcoll={lemit > 0 ? 6p : 0}

* ports
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

* bias tees, transparent from 0.1 GHz; the sweep steps 0.1 GHz and holds 140 GHz
vsupply vcc 0 {vdd}
vbase bias 0 0.86
lfeed_b bias feed_b 1m
lfeed_c vcc feed_c 1m
cin in feed_b 1u
cout feed_c out 1u

* wiring shared by the units
lb feed_b base {lbase}
lc coll feed_c {lcoll}
le emit 0 {lemit}

* stage
x1 coll base emit 0 npn13g2_ring
x2 coll base emit 0 npn13g2_ring
x3 coll base emit 0 npn13g2_ring
x4 coll base emit 0 npn13g2_ring
x5 coll base emit 0 npn13g2_ring

.control
op
let ic_unit_ma = -1000 * i(vsupply) / 5
print ic_unit_ma

* base 40 um to the farthest unit and collector 20 um at 0.3 pH/um; the emitter as one ring
* and strap (3 pH), or the drawn rail to the gnd pin (20 and 50 pH)
set emitters = ( 0 3p 20p 50p )
set index = 1
foreach case plain wired rail20 rail50
  sp lin 3000 100meg 300G
  let d = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(d)^2) / (2*mag(s_1_2*s_2_1))
  let kc = k*(k gt 1) + (k le 1)
  let gmax_db = 10*log10(mag(s_2_1/s_1_2)*(kc - sqrt(kc^2 - 1)))
  let msg_db = 10*log10(mag(s_2_1/s_1_2))
  let s21_db = db(s_2_1)
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - conj(s_1_1)*d) + mag(s_1_2*s_2_1))
  meas sp gmax_db_$case find gmax_db at=140G
  meas sp msg_db_$case find msg_db at=140G
  meas sp k_$case find k at=140G
  meas sp s21_db_$case find s21_db at=140G
  meas sp mu_min_$case min mu
  meas sp mu_min_hz_$case min_at mu

  let index = $index + 1
  set index = "$&index"
  if $index le 4
    alterparam lemit = $emitters[$index]
    reset
  end
end
.endc
.end
