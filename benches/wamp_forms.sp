wamp_forms: tap current, headroom, gain and sensitivities of the two W-amp bias forms

.subckt wamp_form_a collector base sense vcc trim gnd
xq1 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq2 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq4 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u

* sense and base feed
xrsense vcc sense gnd rppd w=12u l=4.76u b=0
xcsense sense gnd cap_cmim w=26u l=26u
xrbase sense base gnd rppd w=0.5u l=4u b=0

xmtrim sense trim gnd gnd sg13_lv_nmos w=1u l=1u ng=1
.ends

.subckt wamp_form_b collector base sense vcc trim gnd
xq1 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq2 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq4 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u

* sense
xrsense vcc sense gnd rppd w=24u l=3.84u b=0
xcsense sense gnd cap_cmim w=26u l=26u

* reference drop and master current
xrref vcc ref gnd rppd w=2u l=43.8u b=0
xrmaster ref master gnd rppd w=1u l=112u b=0
xnmaster master master gnd gnd sg13_lv_nmos w=8u l=16u ng=1

* common-gate comparator
xpsense gate gate sense vcc sg13_lv_pmos w=80u l=2u ng=8
xpref error gate ref vcc sg13_lv_pmos w=80u l=2u ng=8
xnsense gate master gnd gnd sg13_lv_nmos w=4u l=16u ng=1
xnref error master gnd gnd sg13_lv_nmos w=4u l=16u ng=1

* base feed
xrfeed sense feed gnd rppd w=0.5u l=20u b=0
xrbase feed base gnd rppd w=0.5u l=8u b=0
xnfeed feed error gnd gnd sg13_lv_nmos w=1u l=2u ng=1

* compensation
* The capacitor returns to vcc, not gnd, to lift error during a supply ramp. The tap then starts
* off and rises without overshoot.
xccomp error zero cap_cmim w=60u l=60u
xrzero zero vcc gnd rppd w=0.5u l=4u b=0

xmtrim sense trim gnd gnd sg13_lv_nmos w=1u l=1u ng=1
.ends

* forms, with each collector stub as a dc short
vsupply_a vcc_a 0 {vdd}
vtrim_a trim_a 0 0
xa collector_a base_a sense_a vcc_a trim_a 0 wamp_form_a
vstub_a sense_a collector_a 0

vsupply_b vcc_b 0 {vdd}
vtrim_b trim_b 0 0
xb collector_b base_b sense_b vcc_b trim_b 0 wamp_form_b
vstub_b sense_b collector_b 0

* loop breaks
* The stub is open and the collectors are shorted for ac. The loop gain is the collector current
* returned per unit of test current into sense.
vsupply_loop vcc_loop 0 {vdd}
xa_loop collector_al base_al sense_al vcc_loop 0 0 wamp_form_a
lstub_a sense_al collector_al 1k
vreturn_a collector_al return_a 0
creturn_a return_a 0 1
iinject_a 0 sense_al dc 0 ac 1

xb_loop collector_bl base_bl sense_bl vcc_loop 0 0 wamp_form_b
lstub_b sense_bl collector_bl 1k
vreturn_b collector_bl return_b 0
creturn_b return_b 0 1
iinject_b 0 sense_bl dc 0 ac 1

* four-unit stages on ideal bias tees, set to each form's operating point
vport1 in_a 0 dc 0 ac 1 portnum 1 z0 50
vport2 out_a 0 dc 0 ac 0 portnum 2 z0 50
vbase_a base_bias_a 0 0.86
vcollector_a collector_bias_a 0 {vdd}
lbase_a base_bias_a base_fa 1m
lcollector_a collector_bias_a collector_fa 1m
cin_a in_a base_fa 1u
cout_a collector_fa out_a 1u
xfa1 collector_fa base_fa 0 0 npn13g2_ring
xfa2 collector_fa base_fa 0 0 npn13g2_ring
xfa3 collector_fa base_fa 0 0 npn13g2_ring
xfa4 collector_fa base_fa 0 0 npn13g2_ring

vport3 in_b 0 dc 0 ac 0 portnum 3 z0 50
vport4 out_b 0 dc 0 ac 0 portnum 4 z0 50
vbase_b base_bias_b 0 0.86
vcollector_b collector_bias_b 0 {vdd}
lbase_b base_bias_b base_fb 1m
lcollector_b collector_bias_b collector_fb 1m
cin_b in_b base_fb 1u
cout_b collector_fb out_b 1u
xfb1 collector_fb base_fb 0 0 npn13g2_ring
xfb2 collector_fb base_fb 0 0 npn13g2_ring
xfb3 collector_fb base_fb 0 0 npn13g2_ring
xfb4 collector_fb base_fb 0 0 npn13g2_ring

.control
* operating point
op
let a_ic_ma = 1000 * i(vstub_a)
let b_ic_ma = 1000 * i(vstub_b)
let a_vce = v(collector_a)
let b_vce = v(collector_b)
let a_icc_ma = -1000 * i(vsupply_a)
let b_icc_ma = -1000 * i(vsupply_b)
let a_overhead_ua = 1000 * (a_icc_ma - a_ic_ma)
let b_overhead_ua = 1000 * (b_icc_ma - b_ic_ma)
let b_master_ua = 1e6 * @n.xb.xnmaster.nsg13_lv_nmos[ids]
let b_feed_ua = 1e6 * @n.xb.xnfeed.nsg13_lv_nmos[ids]
print a_ic_ma a_vce a_icc_ma a_overhead_ua
print b_ic_ma b_vce b_icc_ma b_overhead_ua b_master_ua b_feed_ua
set ic_a = "$&a_ic_ma"
set ic_b = "$&b_ic_ma"
let vdd_nominal = v(vcc_a)
set vdd_nominal = "$&vdd_nominal"
let fixture_base_a = v(base_a)
let fixture_base_b = v(base_b)
let fixture_collector_a = v(collector_a)
let fixture_collector_b = v(collector_b)
alter vbase_a dc = fixture_base_a
alter vbase_b dc = fixture_base_b
alter vcollector_a dc = fixture_collector_a
alter vcollector_b dc = fixture_collector_b
op
let a_fixture_ic_ma = -1000 * i(vcollector_a)
let b_fixture_ic_ma = -1000 * i(vcollector_b)
print a_fixture_ic_ma b_fixture_ic_ma

* gain at 140 GHz
sp lin 21 130G 150G
let d_a = s_1_1*s_2_2 - s_1_2*s_2_1
let k_a = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(d_a)^2) / (2*mag(s_1_2*s_2_1))
let kc_a = k_a*(k_a gt 1) + (k_a le 1)
let gmax_a = 10*log10(mag(s_2_1/s_1_2)*(kc_a - sqrt(kc_a^2 - 1)))
let d_b = s_3_3*s_4_4 - s_3_4*s_4_3
let k_b = (1 - mag(s_3_3)^2 - mag(s_4_4)^2 + mag(d_b)^2) / (2*mag(s_3_4*s_4_3))
let kc_b = k_b*(k_b gt 1) + (k_b le 1)
let gmax_b = 10*log10(mag(s_4_3/s_3_4)*(kc_b - sqrt(kc_b^2 - 1)))
meas sp a_gmax_db find gmax_a at=140G
meas sp b_gmax_db find gmax_b at=140G
meas sp a_k find k_a at=140G
meas sp b_k find k_b at=140G

* loop gain
ac dec 40 10k 10G
let loop_a = -i(vreturn_a)
let loop_b = -i(vreturn_b)
let loop_a_db = db(loop_a)
let loop_b_db = db(loop_b)
let loop_a_deg = 180/pi*cph(loop_a)
let loop_b_deg = 180/pi*cph(loop_b)
meas ac a_loop_db find loop_a_db at=10k
meas ac b_loop_db find loop_b_db at=10k
meas ac a_unity_hz when loop_a_db=0 cross=last
meas ac b_unity_hz when loop_b_db=0 cross=last
meas ac a_unity_deg find loop_a_deg when loop_a_db=0 cross=last
meas ac b_unity_deg find loop_b_deg when loop_b_db=0 cross=last
let a_unity_mhz = a_unity_hz / 1e6
let b_unity_mhz = b_unity_hz / 1e6
let a_pm_deg = 180 + a_unity_deg
let b_pm_deg = 180 + b_unity_deg
print a_loop_db a_unity_mhz a_pm_deg
print b_loop_db b_unity_mhz b_pm_deg

* one unit of four at +10% and -10% emitter area
let area_a = @q.xa.xq1.qnpn13g2[area]
let area_b = @q.xb.xq1.qnpn13g2[area]
set area_a = "$&area_a"
set area_b = "$&area_b"
alter @q.xa.xq1.qnpn13g2[area] = $area_a*1.1
alter @q.xb.xq1.qnpn13g2[area] = $area_b*1.1
op
let a_area_up_pct = 100 * (1000 * i(vstub_a) / $ic_a - 1)
let b_area_up_pct = 100 * (1000 * i(vstub_b) / $ic_b - 1)
print a_area_up_pct b_area_up_pct
alter @q.xa.xq1.qnpn13g2[area] = $area_a*0.9
alter @q.xb.xq1.qnpn13g2[area] = $area_b*0.9
op
let a_area_down_pct = 100 * (1000 * i(vstub_a) / $ic_a - 1)
let b_area_down_pct = 100 * (1000 * i(vstub_b) / $ic_b - 1)
print a_area_down_pct b_area_down_pct
alter @q.xa.xq1.qnpn13g2[area] = $area_a
alter @q.xb.xq1.qnpn13g2[area] = $area_b

* supply at +5% and -5%
alter vsupply_a dc = $vdd_nominal*1.05
alter vsupply_b dc = $vdd_nominal*1.05
op
let a_vdd_up_pct = 100 * (1000 * i(vstub_a) / $ic_a - 1)
let b_vdd_up_pct = 100 * (1000 * i(vstub_b) / $ic_b - 1)
print a_vdd_up_pct b_vdd_up_pct
alter vsupply_a dc = $vdd_nominal*0.95
alter vsupply_b dc = $vdd_nominal*0.95
op
let a_vdd_down_pct = 100 * (1000 * i(vstub_a) / $ic_a - 1)
let b_vdd_down_pct = 100 * (1000 * i(vstub_b) / $ic_b - 1)
print a_vdd_down_pct b_vdd_down_pct
alter vsupply_a dc = $vdd_nominal
alter vsupply_b dc = $vdd_nominal

* trim sink at 0.6 V on its gate
alter vtrim_a dc = 0.6
alter vtrim_b dc = 0.6
op
let a_trim_ua = 1e6 * @n.xa.xmtrim.nsg13_lv_nmos[ids]
let b_trim_ua = 1e6 * @n.xb.xmtrim.nsg13_lv_nmos[ids]
let a_trim_ua_per_ua = 1000 * (1000 * i(vstub_a) - $ic_a) / a_trim_ua
let b_trim_ua_per_ua = 1000 * (1000 * i(vstub_b) - $ic_b) / b_trim_ua
print a_trim_ua a_trim_ua_per_ua b_trim_ua b_trim_ua_per_ua
.endc
.end
