stage_wiring: a five-unit last stage at 140 GHz, with and without the wiring inductance of the tap row
.param lbase=0 lcoll=0 lemit=0

* ports
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 0 portnum 2 z0 50

* bias and coupling
vsupply vcc 0 {vdd}
vbase bias 0 0.86
lfeed_b bias feed_b 1u
lfeed_c vcc feed_c 1u
cin in feed_b 10n
cout feed_c out 10n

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

foreach case plain wired
  sp lin 201 100G 200G
  let d = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(d)^2) / (2*mag(s_1_2*s_2_1))
  let kc = k*(k gt 1) + (k le 1)
  let gmax_db = 10*log10(mag(s_2_1/s_1_2)*(kc - sqrt(kc^2 - 1)))
  let s21_db = db(s_2_1)
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - conj(s_1_1)*d) + mag(s_1_2*s_2_1))
  meas sp mag_db_$case find gmax_db at=140G
  meas sp k_$case find k at=140G
  meas sp s21_db_$case find s21_db at=140G
  let mu_min_$case = vecmin(mu)
  print mu_min_$case

  * estimates at 0.3 pH/um over the measured runs (base 40 um to the farthest unit, collector 20 um, emitter ring and rail)
  alterparam lbase = 12p
  alterparam lcoll = 6p
  alterparam lemit = 3p
  reset
end
.endc
.end
