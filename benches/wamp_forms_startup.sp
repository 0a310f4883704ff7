wamp_forms_startup: both W-amp bias forms through a 1 us supply ramp from 0 V

* The forms of wamp_forms.sp, with each unit as the npn13g2_ring cell. Edit both decks together.
.subckt wamp_form_a collector base sense vcc trim gnd
xq1 collector base gnd gnd npn13g2_ring
xq2 collector base gnd gnd npn13g2_ring
xq3 collector base gnd gnd npn13g2_ring
xq4 collector base gnd gnd npn13g2_ring

* sense and base feed
xrsense vcc sense gnd rppd w=12u l=4.76u b=0
xcsense sense gnd cap_cmim w=26u l=26u
xrbase sense base gnd rppd w=0.5u l=4u b=0

xmtrim sense trim gnd gnd sg13_lv_nmos w=1u l=1u ng=1
.ends

.subckt wamp_form_b collector base sense vcc trim gnd
xq1 collector base gnd gnd npn13g2_ring
xq2 collector base gnd gnd npn13g2_ring
xq3 collector base gnd gnd npn13g2_ring
xq4 collector base gnd gnd npn13g2_ring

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

* forms, each on its own ramped supply
vsupply_a vcc_a 0 pwl(0 0 1u {vdd})
xa collector_a base_a sense_a vcc_a 0 0 wamp_form_a
vstub_a sense_a collector_a 0

vsupply_b vcc_b 0 pwl(0 0 1u {vdd})
xb collector_b base_b sense_b vcc_b 0 0 wamp_form_b
vstub_b sense_b collector_b 0

.control
tran 1n 6u
let tap_a = 1000 * i(vstub_a)
let tap_b = 1000 * i(vstub_b)
let supply_a = -1000 * i(vsupply_a)
let supply_b = -1000 * i(vsupply_b)
meas tran a_final_ma find supply_a at=6u
meas tran b_final_ma find supply_b at=6u
meas tran a_peak_ma max tap_a
meas tran b_peak_ma max tap_b
meas tran a_peak_s max_at tap_a
meas tran b_peak_s max_at tap_b

* last time the supply current leaves a 1% band about its final value
let error_a = abs(supply_a / a_final_ma - 1)
let error_b = abs(supply_b / b_final_ma - 1)
meas tran a_settle_s when error_a=0.01 cross=last
meas tran b_settle_s when error_b=0.01 cross=last
let a_peak_unit_ma = a_peak_ma / 4
let b_peak_unit_ma = b_peak_ma / 4
let a_settle_us = a_settle_s * 1e6
let b_settle_us = b_settle_s * 1e6
let a_peak_us = a_peak_s * 1e6
let b_peak_us = b_peak_s * 1e6
print a_peak_ma a_peak_unit_ma a_peak_us a_settle_us
print b_peak_ma b_peak_unit_ma b_peak_us b_settle_us
wrdata ramp.txt tap_a tap_b supply_a supply_b
.endc
.end
