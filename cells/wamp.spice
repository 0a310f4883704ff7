* wamp
* written by runtap.cells.netlist from runtap.design; edit those, not this file
.subckt wamp_bus a b g
* 4.000 um x 7.300 um, 2 sections; R, L, G and C fitted within 1.03, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 1.514187e-02
l0a 0a_m 0a_s 8.867318e-13
r0as 0a_s c0 2.705833e-02
l0as 0a_s c0 2.658742e-14
r0b c0 0b_m 1.514187e-02
l0b 0b_m 0b_s 8.867318e-13
r0bs 0b_s n1 2.705833e-02
l0bs 0b_s n1 2.658742e-14
c0 c0 g 2.802782e-16
r0g c0 c0_g 4.364667e+05
c0g c0_g g 2.669008e-18
r1a n1 1a_m 1.514187e-02
l1a 1a_m 1a_s 8.867318e-13
r1as 1a_s c1 2.705833e-02
l1as 1a_s c1 2.658742e-14
r1b c1 1b_m 1.514187e-02
l1b 1b_m 1b_s 8.867318e-13
r1bs 1b_s b 2.705833e-02
l1bs 1b_s b 2.658742e-14
c1 c1 g 2.802782e-16
r1g c1 c1_g 4.364667e+05
c1g c1_g g 2.669008e-18
.ends
.subckt wamp_bus_half a b g
* 4.000 um x 3.650 um, 2 sections; R, L, G and C fitted within 1.03, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 7.570936e-03
l0a 0a_m 0a_s 4.433659e-13
r0as 0a_s c0 1.352917e-02
l0as 0a_s c0 1.329371e-14
r0b c0 0b_m 7.570936e-03
l0b 0b_m 0b_s 4.433659e-13
r0bs 0b_s n1 1.352917e-02
l0bs 0b_s n1 1.329371e-14
c0 c0 g 1.401391e-16
r0g c0 c0_g 8.729334e+05
c0g c0_g g 1.334504e-18
r1a n1 1a_m 7.570936e-03
l1a 1a_m 1a_s 4.433659e-13
r1as 1a_s c1 1.352917e-02
l1as 1a_s c1 1.329371e-14
r1b c1 1b_m 7.570936e-03
l1b 1b_m 1b_s 4.433659e-13
r1bs 1b_s b 1.352917e-02
l1bs 1b_s b 1.329371e-14
c1 c1 g 1.401391e-16
r1g c1 c1_g 8.729334e+05
c1g c1_g g 1.334504e-18
.ends
.subckt wamp1_input_stub a b g
* 4.010 um x 175.287 um, 9 sections; R, L, G and C fitted within 1.03, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 8.071996e-02
l0a 0a_m 0a_s 4.728711e-12
r0as 0a_s c0 1.442265e-01
l0as 0a_s c0 1.416617e-13
r0b c0 0b_m 8.071996e-02
l0b 0b_m 0b_s 4.728711e-12
r0bs 0b_s n1 1.442265e-01
l0bs 0b_s n1 1.416617e-13
c0 c0 g 1.496407e-15
r0g c0 c0_g 8.175170e+04
c0g c0_g g 1.424965e-17
r1a n1 1a_m 8.071996e-02
l1a 1a_m 1a_s 4.728711e-12
r1as 1a_s c1 1.442265e-01
l1as 1a_s c1 1.416617e-13
r1b c1 1b_m 8.071996e-02
l1b 1b_m 1b_s 4.728711e-12
r1bs 1b_s n2 1.442265e-01
l1bs 1b_s n2 1.416617e-13
c1 c1 g 1.496407e-15
r1g c1 c1_g 8.175170e+04
c1g c1_g g 1.424965e-17
r2a n2 2a_m 8.071996e-02
l2a 2a_m 2a_s 4.728711e-12
r2as 2a_s c2 1.442265e-01
l2as 2a_s c2 1.416617e-13
r2b c2 2b_m 8.071996e-02
l2b 2b_m 2b_s 4.728711e-12
r2bs 2b_s n3 1.442265e-01
l2bs 2b_s n3 1.416617e-13
c2 c2 g 1.496407e-15
r2g c2 c2_g 8.175170e+04
c2g c2_g g 1.424965e-17
r3a n3 3a_m 8.071996e-02
l3a 3a_m 3a_s 4.728711e-12
r3as 3a_s c3 1.442265e-01
l3as 3a_s c3 1.416617e-13
r3b c3 3b_m 8.071996e-02
l3b 3b_m 3b_s 4.728711e-12
r3bs 3b_s n4 1.442265e-01
l3bs 3b_s n4 1.416617e-13
c3 c3 g 1.496407e-15
r3g c3 c3_g 8.175170e+04
c3g c3_g g 1.424965e-17
r4a n4 4a_m 8.071996e-02
l4a 4a_m 4a_s 4.728711e-12
r4as 4a_s c4 1.442265e-01
l4as 4a_s c4 1.416617e-13
r4b c4 4b_m 8.071996e-02
l4b 4b_m 4b_s 4.728711e-12
r4bs 4b_s n5 1.442265e-01
l4bs 4b_s n5 1.416617e-13
c4 c4 g 1.496407e-15
r4g c4 c4_g 8.175170e+04
c4g c4_g g 1.424965e-17
r5a n5 5a_m 8.071996e-02
l5a 5a_m 5a_s 4.728711e-12
r5as 5a_s c5 1.442265e-01
l5as 5a_s c5 1.416617e-13
r5b c5 5b_m 8.071996e-02
l5b 5b_m 5b_s 4.728711e-12
r5bs 5b_s n6 1.442265e-01
l5bs 5b_s n6 1.416617e-13
c5 c5 g 1.496407e-15
r5g c5 c5_g 8.175170e+04
c5g c5_g g 1.424965e-17
r6a n6 6a_m 8.071996e-02
l6a 6a_m 6a_s 4.728711e-12
r6as 6a_s c6 1.442265e-01
l6as 6a_s c6 1.416617e-13
r6b c6 6b_m 8.071996e-02
l6b 6b_m 6b_s 4.728711e-12
r6bs 6b_s n7 1.442265e-01
l6bs 6b_s n7 1.416617e-13
c6 c6 g 1.496407e-15
r6g c6 c6_g 8.175170e+04
c6g c6_g g 1.424965e-17
r7a n7 7a_m 8.071996e-02
l7a 7a_m 7a_s 4.728711e-12
r7as 7a_s c7 1.442265e-01
l7as 7a_s c7 1.416617e-13
r7b c7 7b_m 8.071996e-02
l7b 7b_m 7b_s 4.728711e-12
r7bs 7b_s n8 1.442265e-01
l7bs 7b_s n8 1.416617e-13
c7 c7 g 1.496407e-15
r7g c7 c7_g 8.175170e+04
c7g c7_g g 1.424965e-17
r8a n8 8a_m 8.071996e-02
l8a 8a_m 8a_s 4.728711e-12
r8as 8a_s c8 1.442265e-01
l8as 8a_s c8 1.416617e-13
r8b c8 8b_m 8.071996e-02
l8b 8b_m 8b_s 4.728711e-12
r8bs 8b_s b 1.442265e-01
l8bs 8b_s b 1.416617e-13
c8 c8 g 1.496407e-15
r8g c8 c8_g 8.175170e+04
c8g c8_g g 1.424965e-17
.ends

.subckt wamp1_output_stub a b g
* 4.010 um x 178.083 um, 9 sections; R, L, G and C fitted within 1.03, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 8.200745e-02
l0a 0a_m 0a_s 4.804134e-12
r0as 0a_s c0 1.465269e-01
l0as 0a_s c0 1.439212e-13
r0b c0 0b_m 8.200745e-02
l0b 0b_m 0b_s 4.804134e-12
r0bs 0b_s n1 1.465269e-01
l0bs 0b_s n1 1.439212e-13
c0 c0 g 1.520275e-15
r0g c0 c0_g 8.046823e+04
c0g c0_g g 1.447693e-17
r1a n1 1a_m 8.200745e-02
l1a 1a_m 1a_s 4.804134e-12
r1as 1a_s c1 1.465269e-01
l1as 1a_s c1 1.439212e-13
r1b c1 1b_m 8.200745e-02
l1b 1b_m 1b_s 4.804134e-12
r1bs 1b_s n2 1.465269e-01
l1bs 1b_s n2 1.439212e-13
c1 c1 g 1.520275e-15
r1g c1 c1_g 8.046823e+04
c1g c1_g g 1.447693e-17
r2a n2 2a_m 8.200745e-02
l2a 2a_m 2a_s 4.804134e-12
r2as 2a_s c2 1.465269e-01
l2as 2a_s c2 1.439212e-13
r2b c2 2b_m 8.200745e-02
l2b 2b_m 2b_s 4.804134e-12
r2bs 2b_s n3 1.465269e-01
l2bs 2b_s n3 1.439212e-13
c2 c2 g 1.520275e-15
r2g c2 c2_g 8.046823e+04
c2g c2_g g 1.447693e-17
r3a n3 3a_m 8.200745e-02
l3a 3a_m 3a_s 4.804134e-12
r3as 3a_s c3 1.465269e-01
l3as 3a_s c3 1.439212e-13
r3b c3 3b_m 8.200745e-02
l3b 3b_m 3b_s 4.804134e-12
r3bs 3b_s n4 1.465269e-01
l3bs 3b_s n4 1.439212e-13
c3 c3 g 1.520275e-15
r3g c3 c3_g 8.046823e+04
c3g c3_g g 1.447693e-17
r4a n4 4a_m 8.200745e-02
l4a 4a_m 4a_s 4.804134e-12
r4as 4a_s c4 1.465269e-01
l4as 4a_s c4 1.439212e-13
r4b c4 4b_m 8.200745e-02
l4b 4b_m 4b_s 4.804134e-12
r4bs 4b_s n5 1.465269e-01
l4bs 4b_s n5 1.439212e-13
c4 c4 g 1.520275e-15
r4g c4 c4_g 8.046823e+04
c4g c4_g g 1.447693e-17
r5a n5 5a_m 8.200745e-02
l5a 5a_m 5a_s 4.804134e-12
r5as 5a_s c5 1.465269e-01
l5as 5a_s c5 1.439212e-13
r5b c5 5b_m 8.200745e-02
l5b 5b_m 5b_s 4.804134e-12
r5bs 5b_s n6 1.465269e-01
l5bs 5b_s n6 1.439212e-13
c5 c5 g 1.520275e-15
r5g c5 c5_g 8.046823e+04
c5g c5_g g 1.447693e-17
r6a n6 6a_m 8.200745e-02
l6a 6a_m 6a_s 4.804134e-12
r6as 6a_s c6 1.465269e-01
l6as 6a_s c6 1.439212e-13
r6b c6 6b_m 8.200745e-02
l6b 6b_m 6b_s 4.804134e-12
r6bs 6b_s n7 1.465269e-01
l6bs 6b_s n7 1.439212e-13
c6 c6 g 1.520275e-15
r6g c6 c6_g 8.046823e+04
c6g c6_g g 1.447693e-17
r7a n7 7a_m 8.200745e-02
l7a 7a_m 7a_s 4.804134e-12
r7as 7a_s c7 1.465269e-01
l7as 7a_s c7 1.439212e-13
r7b c7 7b_m 8.200745e-02
l7b 7b_m 7b_s 4.804134e-12
r7bs 7b_s n8 1.465269e-01
l7bs 7b_s n8 1.439212e-13
c7 c7 g 1.520275e-15
r7g c7 c7_g 8.046823e+04
c7g c7_g g 1.447693e-17
r8a n8 8a_m 8.200745e-02
l8a 8a_m 8a_s 4.804134e-12
r8as 8a_s c8 1.465269e-01
l8as 8a_s c8 1.439212e-13
r8b c8 8b_m 8.200745e-02
l8b 8b_m 8b_s 4.804134e-12
r8bs 8b_s b 1.465269e-01
l8bs 8b_s b 1.439212e-13
c8 c8 g 1.520275e-15
r8g c8 c8_g 8.046823e+04
c8g c8_g g 1.447693e-17
.ends

.subckt wamp1 tap out vcc sense gnd
xinput_stub tap input_end gnd wamp1_input_stub
rinput_bypass_1_lead input_end input_bypass_1_lead_inner 0.3326
linput_bypass_1_lead input_bypass_1_lead_inner input_bypass_1_plate 1.51319e-12
xinput_bypass_1 input_bypass_1_plate gnd cap_cmim w=12.12u l=12.12u
rinput_bypass_2_lead input_end input_bypass_2_lead_inner 0.3326
linput_bypass_2_lead input_bypass_2_lead_inner input_bypass_2_plate 1.51319e-12
xinput_bypass_2 input_bypass_2_plate gnd cap_cmim w=12.12u l=12.12u
xinput_mim tap base cap_cmim w=3.95u l=3.95u
xq_collector_bus_feed_left collector collector_1 gnd wamp_bus_half
xq_collector_bus_feed_right collector collector_2 gnd wamp_bus_half
xq_base_bus_feed_left base base_1 gnd wamp_bus_half
xq_base_bus_feed_right base base_2 gnd wamp_bus_half
rq1_collector collector_1 q1_collector_inner 1.415
lq1_collector q1_collector_inner q1_c 5.5085e-12
rq1_base base_1 q1_base_inner 1.415
lq1_base q1_base_inner q1_b 5.5085e-12
rq1_emitter q1_e q1_emitter_inner 0.264
lq1_emitter q1_emitter_inner gnd 1.19955e-12
xq1 q1_c q1_b q1_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq2_collector collector_2 q2_collector_inner 1.415
lq2_collector q2_collector_inner q2_c 5.5085e-12
rq2_base base_2 q2_base_inner 1.415
lq2_base q2_base_inner q2_b 5.5085e-12
rq2_emitter q2_e q2_emitter_inner 0.264
lq2_emitter q2_emitter_inner gnd 1.19955e-12
xq2 q2_c q2_b q2_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
xoutput_stub collector sense gnd wamp1_output_stub
xoutput_damping1 sense output_bypass gnd rppd w=9.16u l=1u b=0
xoutput_damping2 sense output_bypass gnd rppd w=9.16u l=1u b=0
routput_bypass_1_lead output_bypass output_bypass_1_lead_inner 0.3326
loutput_bypass_1_lead output_bypass_1_lead_inner output_bypass_1_plate 1.51319e-12
xoutput_bypass_1 output_bypass_1_plate gnd cap_cmim w=12.12u l=12.12u
routput_bypass_2_lead output_bypass output_bypass_2_lead_inner 0.3326
loutput_bypass_2_lead output_bypass_2_lead_inner output_bypass_2_plate 1.51319e-12
xoutput_bypass_2 output_bypass_2_plate gnd cap_cmim w=12.12u l=12.12u
xoutput_mim collector out cap_cmim w=6.27u l=6.27u
xoutput_shunt1 out gnd gnd rppd w=1u l=7.51u b=0
xsense1 vcc sense gnd rppd w=1.57u l=0.995u b=0
* reference drop and master current
xreference vcc reference gnd rppd w=2u l=43.8u b=0
xmaster_resistor reference master gnd rppd w=1u l=112u b=0
xmaster master master gnd gnd sg13_lv_nmos w=8u l=16u ng=1
* common-gate comparator
xsense_side gate gate sense vcc sg13_lv_pmos w=80u l=2u ng=8
xreference_side error gate reference vcc sg13_lv_pmos w=80u l=2u ng=8
xsense_sink gate master gnd gnd sg13_lv_nmos w=4u l=16u ng=1
xreference_sink error master gnd gnd sg13_lv_nmos w=4u l=16u ng=1
* base feed
xfeed sense feed gnd rppd w=0.5u l=40.685u b=0
xbase_feed feed base gnd rppd w=0.5u l=16.265u b=0
xfeed_pull feed error gnd gnd sg13_lv_nmos w=0.5u l=2u ng=1
* the compensation returns to vcc, so that a supply ramp lifts the error node and the tap starts off
xcompensation error zero cap_cmim w=60u l=60u
xzero zero vcc gnd rppd w=0.5u l=3.86u b=0
rvcc_bypass_1_lead vcc vcc_bypass_1_lead_inner 0.312461
lvcc_bypass_1_lead vcc_bypass_1_lead_inner vcc_bypass_1_plate 1.47283e-12
xvcc_bypass_1 vcc_bypass_1_plate gnd cap_cmim w=14.85u l=14.85u
rvcc_bypass_2_lead vcc vcc_bypass_2_lead_inner 0.312461
lvcc_bypass_2_lead vcc_bypass_2_lead_inner vcc_bypass_2_plate 1.47283e-12
xvcc_bypass_2 vcc_bypass_2_plate gnd cap_cmim w=14.85u l=14.85u
rvcc_bypass_3_lead vcc vcc_bypass_3_lead_inner 0.312461
lvcc_bypass_3_lead vcc_bypass_3_lead_inner vcc_bypass_3_plate 1.47283e-12
xvcc_bypass_3 vcc_bypass_3_plate gnd cap_cmim w=14.85u l=14.85u
rvcc_bypass_4_lead vcc vcc_bypass_4_lead_inner 0.312461
lvcc_bypass_4_lead vcc_bypass_4_lead_inner vcc_bypass_4_plate 1.47283e-12
xvcc_bypass_4 vcc_bypass_4_plate gnd cap_cmim w=14.85u l=14.85u
.ends

.subckt wamp2_input_stub a b g
* 38.006 um x 160.785 um, 9 sections; R, L, G and C fitted within 2.53, 0.08, 5.63, 0.13 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 2.695372e-02
l0a 0a_m 0a_s 1.657864e-12
r0as 0a_s c0 1.366805e-01
l0as 0a_s c0 4.181578e-14
r0b c0 0b_m 2.695372e-02
l0b 0b_m 0b_s 1.657864e-12
r0bs 0b_s n1 1.366805e-01
l0bs 0b_s n1 4.181578e-14
c0 c0 g 3.752144e-15
r0g c0 c0_g 3.179273e+04
c0g c0_g g 3.664190e-17
r1a n1 1a_m 2.695372e-02
l1a 1a_m 1a_s 1.657864e-12
r1as 1a_s c1 1.366805e-01
l1as 1a_s c1 4.181578e-14
r1b c1 1b_m 2.695372e-02
l1b 1b_m 1b_s 1.657864e-12
r1bs 1b_s n2 1.366805e-01
l1bs 1b_s n2 4.181578e-14
c1 c1 g 3.752144e-15
r1g c1 c1_g 3.179273e+04
c1g c1_g g 3.664190e-17
r2a n2 2a_m 2.695372e-02
l2a 2a_m 2a_s 1.657864e-12
r2as 2a_s c2 1.366805e-01
l2as 2a_s c2 4.181578e-14
r2b c2 2b_m 2.695372e-02
l2b 2b_m 2b_s 1.657864e-12
r2bs 2b_s n3 1.366805e-01
l2bs 2b_s n3 4.181578e-14
c2 c2 g 3.752144e-15
r2g c2 c2_g 3.179273e+04
c2g c2_g g 3.664190e-17
r3a n3 3a_m 2.695372e-02
l3a 3a_m 3a_s 1.657864e-12
r3as 3a_s c3 1.366805e-01
l3as 3a_s c3 4.181578e-14
r3b c3 3b_m 2.695372e-02
l3b 3b_m 3b_s 1.657864e-12
r3bs 3b_s n4 1.366805e-01
l3bs 3b_s n4 4.181578e-14
c3 c3 g 3.752144e-15
r3g c3 c3_g 3.179273e+04
c3g c3_g g 3.664190e-17
r4a n4 4a_m 2.695372e-02
l4a 4a_m 4a_s 1.657864e-12
r4as 4a_s c4 1.366805e-01
l4as 4a_s c4 4.181578e-14
r4b c4 4b_m 2.695372e-02
l4b 4b_m 4b_s 1.657864e-12
r4bs 4b_s n5 1.366805e-01
l4bs 4b_s n5 4.181578e-14
c4 c4 g 3.752144e-15
r4g c4 c4_g 3.179273e+04
c4g c4_g g 3.664190e-17
r5a n5 5a_m 2.695372e-02
l5a 5a_m 5a_s 1.657864e-12
r5as 5a_s c5 1.366805e-01
l5as 5a_s c5 4.181578e-14
r5b c5 5b_m 2.695372e-02
l5b 5b_m 5b_s 1.657864e-12
r5bs 5b_s n6 1.366805e-01
l5bs 5b_s n6 4.181578e-14
c5 c5 g 3.752144e-15
r5g c5 c5_g 3.179273e+04
c5g c5_g g 3.664190e-17
r6a n6 6a_m 2.695372e-02
l6a 6a_m 6a_s 1.657864e-12
r6as 6a_s c6 1.366805e-01
l6as 6a_s c6 4.181578e-14
r6b c6 6b_m 2.695372e-02
l6b 6b_m 6b_s 1.657864e-12
r6bs 6b_s n7 1.366805e-01
l6bs 6b_s n7 4.181578e-14
c6 c6 g 3.752144e-15
r6g c6 c6_g 3.179273e+04
c6g c6_g g 3.664190e-17
r7a n7 7a_m 2.695372e-02
l7a 7a_m 7a_s 1.657864e-12
r7as 7a_s c7 1.366805e-01
l7as 7a_s c7 4.181578e-14
r7b c7 7b_m 2.695372e-02
l7b 7b_m 7b_s 1.657864e-12
r7bs 7b_s n8 1.366805e-01
l7bs 7b_s n8 4.181578e-14
c7 c7 g 3.752144e-15
r7g c7 c7_g 3.179273e+04
c7g c7_g g 3.664190e-17
r8a n8 8a_m 2.695372e-02
l8a 8a_m 8a_s 1.657864e-12
r8as 8a_s c8 1.366805e-01
l8as 8a_s c8 4.181578e-14
r8b c8 8b_m 2.695372e-02
l8b 8b_m 8b_s 1.657864e-12
r8bs 8b_s b 1.366805e-01
l8bs 8b_s b 4.181578e-14
c8 c8 g 3.752144e-15
r8g c8 c8_g 3.179273e+04
c8g c8_g g 3.664190e-17
.ends

.subckt wamp2_output_stub a b g
* 38.006 um x 163.606 um, 9 sections; R, L, G and C fitted within 2.53, 0.08, 5.63, 0.13 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 2.742659e-02
l0a 0a_m 0a_s 1.686950e-12
r0as 0a_s c0 1.390784e-01
l0as 0a_s c0 4.254939e-14
r0b c0 0b_m 2.742659e-02
l0b 0b_m 0b_s 1.686950e-12
r0bs 0b_s n1 1.390784e-01
l0bs 0b_s n1 4.254939e-14
c0 c0 g 3.817971e-15
r0g c0 c0_g 3.124458e+04
c0g c0_g g 3.728474e-17
r1a n1 1a_m 2.742659e-02
l1a 1a_m 1a_s 1.686950e-12
r1as 1a_s c1 1.390784e-01
l1as 1a_s c1 4.254939e-14
r1b c1 1b_m 2.742659e-02
l1b 1b_m 1b_s 1.686950e-12
r1bs 1b_s n2 1.390784e-01
l1bs 1b_s n2 4.254939e-14
c1 c1 g 3.817971e-15
r1g c1 c1_g 3.124458e+04
c1g c1_g g 3.728474e-17
r2a n2 2a_m 2.742659e-02
l2a 2a_m 2a_s 1.686950e-12
r2as 2a_s c2 1.390784e-01
l2as 2a_s c2 4.254939e-14
r2b c2 2b_m 2.742659e-02
l2b 2b_m 2b_s 1.686950e-12
r2bs 2b_s n3 1.390784e-01
l2bs 2b_s n3 4.254939e-14
c2 c2 g 3.817971e-15
r2g c2 c2_g 3.124458e+04
c2g c2_g g 3.728474e-17
r3a n3 3a_m 2.742659e-02
l3a 3a_m 3a_s 1.686950e-12
r3as 3a_s c3 1.390784e-01
l3as 3a_s c3 4.254939e-14
r3b c3 3b_m 2.742659e-02
l3b 3b_m 3b_s 1.686950e-12
r3bs 3b_s n4 1.390784e-01
l3bs 3b_s n4 4.254939e-14
c3 c3 g 3.817971e-15
r3g c3 c3_g 3.124458e+04
c3g c3_g g 3.728474e-17
r4a n4 4a_m 2.742659e-02
l4a 4a_m 4a_s 1.686950e-12
r4as 4a_s c4 1.390784e-01
l4as 4a_s c4 4.254939e-14
r4b c4 4b_m 2.742659e-02
l4b 4b_m 4b_s 1.686950e-12
r4bs 4b_s n5 1.390784e-01
l4bs 4b_s n5 4.254939e-14
c4 c4 g 3.817971e-15
r4g c4 c4_g 3.124458e+04
c4g c4_g g 3.728474e-17
r5a n5 5a_m 2.742659e-02
l5a 5a_m 5a_s 1.686950e-12
r5as 5a_s c5 1.390784e-01
l5as 5a_s c5 4.254939e-14
r5b c5 5b_m 2.742659e-02
l5b 5b_m 5b_s 1.686950e-12
r5bs 5b_s n6 1.390784e-01
l5bs 5b_s n6 4.254939e-14
c5 c5 g 3.817971e-15
r5g c5 c5_g 3.124458e+04
c5g c5_g g 3.728474e-17
r6a n6 6a_m 2.742659e-02
l6a 6a_m 6a_s 1.686950e-12
r6as 6a_s c6 1.390784e-01
l6as 6a_s c6 4.254939e-14
r6b c6 6b_m 2.742659e-02
l6b 6b_m 6b_s 1.686950e-12
r6bs 6b_s n7 1.390784e-01
l6bs 6b_s n7 4.254939e-14
c6 c6 g 3.817971e-15
r6g c6 c6_g 3.124458e+04
c6g c6_g g 3.728474e-17
r7a n7 7a_m 2.742659e-02
l7a 7a_m 7a_s 1.686950e-12
r7as 7a_s c7 1.390784e-01
l7as 7a_s c7 4.254939e-14
r7b c7 7b_m 2.742659e-02
l7b 7b_m 7b_s 1.686950e-12
r7bs 7b_s n8 1.390784e-01
l7bs 7b_s n8 4.254939e-14
c7 c7 g 3.817971e-15
r7g c7 c7_g 3.124458e+04
c7g c7_g g 3.728474e-17
r8a n8 8a_m 2.742659e-02
l8a 8a_m 8a_s 1.686950e-12
r8as 8a_s c8 1.390784e-01
l8as 8a_s c8 4.254939e-14
r8b c8 8b_m 2.742659e-02
l8b 8b_m 8b_s 1.686950e-12
r8bs 8b_s b 1.390784e-01
l8bs 8b_s b 4.254939e-14
c8 c8 g 3.817971e-15
r8g c8 c8_g 3.124458e+04
c8g c8_g g 3.728474e-17
.ends

.subckt wamp2 tap out vcc sense gnd
xinput_stub tap input_end gnd wamp2_input_stub
rinput_bypass_1_lead input_end input_bypass_1_lead_inner 0.312461
linput_bypass_1_lead input_bypass_1_lead_inner input_bypass_1_plate 1.47283e-12
xinput_bypass_1 input_bypass_1_plate gnd cap_cmim w=14.85u l=14.85u
rinput_bypass_2_lead input_end input_bypass_2_lead_inner 0.312461
linput_bypass_2_lead input_bypass_2_lead_inner input_bypass_2_plate 1.47283e-12
xinput_bypass_2 input_bypass_2_plate gnd cap_cmim w=14.85u l=14.85u
rinput_bypass_3_lead input_end input_bypass_3_lead_inner 0.312461
linput_bypass_3_lead input_bypass_3_lead_inner input_bypass_3_plate 1.47283e-12
xinput_bypass_3 input_bypass_3_plate gnd cap_cmim w=14.85u l=14.85u
rinput_bypass_4_lead input_end input_bypass_4_lead_inner 0.312461
linput_bypass_4_lead input_bypass_4_lead_inner input_bypass_4_plate 1.47283e-12
xinput_bypass_4 input_bypass_4_plate gnd cap_cmim w=14.85u l=14.85u
xinput_mim tap base cap_cmim w=6.88u l=6.88u
xq_collector_bus_feed_left collector collector_3 gnd wamp_bus_half
xq_collector_bus_feed_right collector collector_4 gnd wamp_bus_half
xq_collector_bus_1 collector_1 collector_2 gnd wamp_bus
xq_collector_bus_2 collector_2 collector_3 gnd wamp_bus
xq_collector_bus_4 collector_4 collector_5 gnd wamp_bus
xq_collector_bus_5 collector_5 collector_6 gnd wamp_bus
xq_base_bus_feed_left base base_3 gnd wamp_bus_half
xq_base_bus_feed_right base base_4 gnd wamp_bus_half
xq_base_bus_1 base_1 base_2 gnd wamp_bus
xq_base_bus_2 base_2 base_3 gnd wamp_bus
xq_base_bus_4 base_4 base_5 gnd wamp_bus
xq_base_bus_5 base_5 base_6 gnd wamp_bus
rq1_collector collector_1 q1_collector_inner 1.415
lq1_collector q1_collector_inner q1_c 5.5085e-12
rq1_base base_1 q1_base_inner 1.415
lq1_base q1_base_inner q1_b 5.5085e-12
rq1_emitter q1_e q1_emitter_inner 0.264
lq1_emitter q1_emitter_inner gnd 1.19955e-12
xq1 q1_c q1_b q1_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq2_collector collector_2 q2_collector_inner 1.415
lq2_collector q2_collector_inner q2_c 5.5085e-12
rq2_base base_2 q2_base_inner 1.415
lq2_base q2_base_inner q2_b 5.5085e-12
rq2_emitter q2_e q2_emitter_inner 0.264
lq2_emitter q2_emitter_inner gnd 1.19955e-12
xq2 q2_c q2_b q2_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq3_collector collector_3 q3_collector_inner 1.415
lq3_collector q3_collector_inner q3_c 5.5085e-12
rq3_base base_3 q3_base_inner 1.415
lq3_base q3_base_inner q3_b 5.5085e-12
rq3_emitter q3_e q3_emitter_inner 0.264
lq3_emitter q3_emitter_inner gnd 1.19955e-12
xq3 q3_c q3_b q3_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq4_collector collector_4 q4_collector_inner 1.415
lq4_collector q4_collector_inner q4_c 5.5085e-12
rq4_base base_4 q4_base_inner 1.415
lq4_base q4_base_inner q4_b 5.5085e-12
rq4_emitter q4_e q4_emitter_inner 0.264
lq4_emitter q4_emitter_inner gnd 1.19955e-12
xq4 q4_c q4_b q4_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq5_collector collector_5 q5_collector_inner 1.415
lq5_collector q5_collector_inner q5_c 5.5085e-12
rq5_base base_5 q5_base_inner 1.415
lq5_base q5_base_inner q5_b 5.5085e-12
rq5_emitter q5_e q5_emitter_inner 0.264
lq5_emitter q5_emitter_inner gnd 1.19955e-12
xq5 q5_c q5_b q5_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq6_collector collector_6 q6_collector_inner 1.415
lq6_collector q6_collector_inner q6_c 5.5085e-12
rq6_base base_6 q6_base_inner 1.415
lq6_base q6_base_inner q6_b 5.5085e-12
rq6_emitter q6_e q6_emitter_inner 0.264
lq6_emitter q6_emitter_inner gnd 1.19955e-12
xq6 q6_c q6_b q6_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
xoutput_stub collector sense gnd wamp2_output_stub
xoutput_damping1 sense output_bypass gnd rppd w=10u l=0.655u b=0
xoutput_damping2 sense output_bypass gnd rppd w=10u l=0.655u b=0
xoutput_damping3 sense output_bypass gnd rppd w=10u l=0.655u b=0
xoutput_damping4 sense output_bypass gnd rppd w=10u l=0.655u b=0
routput_bypass_1_lead output_bypass output_bypass_1_lead_inner 0.312461
loutput_bypass_1_lead output_bypass_1_lead_inner output_bypass_1_plate 1.47283e-12
xoutput_bypass_1 output_bypass_1_plate gnd cap_cmim w=14.85u l=14.85u
routput_bypass_2_lead output_bypass output_bypass_2_lead_inner 0.312461
loutput_bypass_2_lead output_bypass_2_lead_inner output_bypass_2_plate 1.47283e-12
xoutput_bypass_2 output_bypass_2_plate gnd cap_cmim w=14.85u l=14.85u
routput_bypass_3_lead output_bypass output_bypass_3_lead_inner 0.312461
loutput_bypass_3_lead output_bypass_3_lead_inner output_bypass_3_plate 1.47283e-12
xoutput_bypass_3 output_bypass_3_plate gnd cap_cmim w=14.85u l=14.85u
routput_bypass_4_lead output_bypass output_bypass_4_lead_inner 0.312461
loutput_bypass_4_lead output_bypass_4_lead_inner output_bypass_4_plate 1.47283e-12
xoutput_bypass_4 output_bypass_4_plate gnd cap_cmim w=14.85u l=14.85u
xoutput_mim collector out cap_cmim w=10.9u l=10.9u
xoutput_shunt1 out gnd gnd rppd w=1u l=7.51u b=0
xsense1 vcc sense gnd rppd w=8.48u l=1u b=0
* reference drop and master current
xreference vcc reference gnd rppd w=2u l=43.8u b=0
xmaster_resistor reference master gnd rppd w=1u l=112u b=0
xmaster master master gnd gnd sg13_lv_nmos w=8u l=16u ng=1
* common-gate comparator
xsense_side gate gate sense vcc sg13_lv_pmos w=80u l=2u ng=8
xreference_side error gate reference vcc sg13_lv_pmos w=80u l=2u ng=8
xsense_sink gate master gnd gnd sg13_lv_nmos w=4u l=16u ng=1
xreference_sink error master gnd gnd sg13_lv_nmos w=4u l=16u ng=1
* base feed
xfeed sense feed gnd rppd w=0.5u l=13.38u b=0
xbase_feed feed base gnd rppd w=0.5u l=5.24u b=0
xfeed_pull feed error gnd gnd sg13_lv_nmos w=1.5u l=2u ng=1
* the compensation returns to vcc, so that a supply ramp lifts the error node and the tap starts off
xcompensation error zero cap_cmim w=60u l=60u
xzero zero vcc gnd rppd w=0.5u l=3.86u b=0
rvcc_bypass_1_lead vcc vcc_bypass_1_lead_inner 0.306142
lvcc_bypass_1_lead vcc_bypass_1_lead_inner vcc_bypass_1_plate 1.45679e-12
xvcc_bypass_1 vcc_bypass_1_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_2_lead vcc vcc_bypass_2_lead_inner 0.306142
lvcc_bypass_2_lead vcc_bypass_2_lead_inner vcc_bypass_2_plate 1.45679e-12
xvcc_bypass_2 vcc_bypass_2_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_3_lead vcc vcc_bypass_3_lead_inner 0.306142
lvcc_bypass_3_lead vcc_bypass_3_lead_inner vcc_bypass_3_plate 1.45679e-12
xvcc_bypass_3 vcc_bypass_3_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_4_lead vcc vcc_bypass_4_lead_inner 0.306142
lvcc_bypass_4_lead vcc_bypass_4_lead_inner vcc_bypass_4_plate 1.45679e-12
xvcc_bypass_4 vcc_bypass_4_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_5_lead vcc vcc_bypass_5_lead_inner 0.306142
lvcc_bypass_5_lead vcc_bypass_5_lead_inner vcc_bypass_5_plate 1.45679e-12
xvcc_bypass_5 vcc_bypass_5_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_6_lead vcc vcc_bypass_6_lead_inner 0.306142
lvcc_bypass_6_lead vcc_bypass_6_lead_inner vcc_bypass_6_plate 1.45679e-12
xvcc_bypass_6 vcc_bypass_6_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_7_lead vcc vcc_bypass_7_lead_inner 0.306142
lvcc_bypass_7_lead vcc_bypass_7_lead_inner vcc_bypass_7_plate 1.45679e-12
xvcc_bypass_7 vcc_bypass_7_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_8_lead vcc vcc_bypass_8_lead_inner 0.306142
lvcc_bypass_8_lead vcc_bypass_8_lead_inner vcc_bypass_8_plate 1.45679e-12
xvcc_bypass_8 vcc_bypass_8_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_9_lead vcc vcc_bypass_9_lead_inner 0.306142
lvcc_bypass_9_lead vcc_bypass_9_lead_inner vcc_bypass_9_plate 1.45679e-12
xvcc_bypass_9 vcc_bypass_9_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_10_lead vcc vcc_bypass_10_lead_inner 0.306142
lvcc_bypass_10_lead vcc_bypass_10_lead_inner vcc_bypass_10_plate 1.45679e-12
xvcc_bypass_10 vcc_bypass_10_plate gnd cap_cmim w=16.28u l=16.28u
.ends

.subckt wamp3_input_stub a b g
* 47.602 um x 159.709 um, 9 sections; R, L, G and C fitted within 2.75, 0.08, 5.63, 0.13 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 2.322143e-02
l0a 0a_m 0a_s 1.406726e-12
r0as 0a_s c0 2.434124e-01
l0as 0a_s c0 4.919001e-14
r0b c0 0b_m 2.322143e-02
l0b 0b_m 0b_s 1.406726e-12
r0bs 0b_s n1 2.434124e-01
l0bs 0b_s n1 4.919001e-14
c0 c0 g 4.377353e-15
r0g c0 c0_g 2.710359e+04
c0g c0_g g 4.298127e-17
r1a n1 1a_m 2.322143e-02
l1a 1a_m 1a_s 1.406726e-12
r1as 1a_s c1 2.434124e-01
l1as 1a_s c1 4.919001e-14
r1b c1 1b_m 2.322143e-02
l1b 1b_m 1b_s 1.406726e-12
r1bs 1b_s n2 2.434124e-01
l1bs 1b_s n2 4.919001e-14
c1 c1 g 4.377353e-15
r1g c1 c1_g 2.710359e+04
c1g c1_g g 4.298127e-17
r2a n2 2a_m 2.322143e-02
l2a 2a_m 2a_s 1.406726e-12
r2as 2a_s c2 2.434124e-01
l2as 2a_s c2 4.919001e-14
r2b c2 2b_m 2.322143e-02
l2b 2b_m 2b_s 1.406726e-12
r2bs 2b_s n3 2.434124e-01
l2bs 2b_s n3 4.919001e-14
c2 c2 g 4.377353e-15
r2g c2 c2_g 2.710359e+04
c2g c2_g g 4.298127e-17
r3a n3 3a_m 2.322143e-02
l3a 3a_m 3a_s 1.406726e-12
r3as 3a_s c3 2.434124e-01
l3as 3a_s c3 4.919001e-14
r3b c3 3b_m 2.322143e-02
l3b 3b_m 3b_s 1.406726e-12
r3bs 3b_s n4 2.434124e-01
l3bs 3b_s n4 4.919001e-14
c3 c3 g 4.377353e-15
r3g c3 c3_g 2.710359e+04
c3g c3_g g 4.298127e-17
r4a n4 4a_m 2.322143e-02
l4a 4a_m 4a_s 1.406726e-12
r4as 4a_s c4 2.434124e-01
l4as 4a_s c4 4.919001e-14
r4b c4 4b_m 2.322143e-02
l4b 4b_m 4b_s 1.406726e-12
r4bs 4b_s n5 2.434124e-01
l4bs 4b_s n5 4.919001e-14
c4 c4 g 4.377353e-15
r4g c4 c4_g 2.710359e+04
c4g c4_g g 4.298127e-17
r5a n5 5a_m 2.322143e-02
l5a 5a_m 5a_s 1.406726e-12
r5as 5a_s c5 2.434124e-01
l5as 5a_s c5 4.919001e-14
r5b c5 5b_m 2.322143e-02
l5b 5b_m 5b_s 1.406726e-12
r5bs 5b_s n6 2.434124e-01
l5bs 5b_s n6 4.919001e-14
c5 c5 g 4.377353e-15
r5g c5 c5_g 2.710359e+04
c5g c5_g g 4.298127e-17
r6a n6 6a_m 2.322143e-02
l6a 6a_m 6a_s 1.406726e-12
r6as 6a_s c6 2.434124e-01
l6as 6a_s c6 4.919001e-14
r6b c6 6b_m 2.322143e-02
l6b 6b_m 6b_s 1.406726e-12
r6bs 6b_s n7 2.434124e-01
l6bs 6b_s n7 4.919001e-14
c6 c6 g 4.377353e-15
r6g c6 c6_g 2.710359e+04
c6g c6_g g 4.298127e-17
r7a n7 7a_m 2.322143e-02
l7a 7a_m 7a_s 1.406726e-12
r7as 7a_s c7 2.434124e-01
l7as 7a_s c7 4.919001e-14
r7b c7 7b_m 2.322143e-02
l7b 7b_m 7b_s 1.406726e-12
r7bs 7b_s n8 2.434124e-01
l7bs 7b_s n8 4.919001e-14
c7 c7 g 4.377353e-15
r7g c7 c7_g 2.710359e+04
c7g c7_g g 4.298127e-17
r8a n8 8a_m 2.322143e-02
l8a 8a_m 8a_s 1.406726e-12
r8as 8a_s c8 2.434124e-01
l8as 8a_s c8 4.919001e-14
r8b c8 8b_m 2.322143e-02
l8b 8b_m 8b_s 1.406726e-12
r8bs 8b_s b 2.434124e-01
l8bs 8b_s b 4.919001e-14
c8 c8 g 4.377353e-15
r8g c8 c8_g 2.710359e+04
c8g c8_g g 4.298127e-17
.ends

.subckt wamp3_output_stub a b g
* 47.602 um x 162.511 um, 9 sections; R, L, G and C fitted within 2.75, 0.08, 5.63, 0.13 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 2.362882e-02
l0a 0a_m 0a_s 1.431406e-12
r0as 0a_s c0 2.476828e-01
l0as 0a_s c0 5.005299e-14
r0b c0 0b_m 2.362882e-02
l0b 0b_m 0b_s 1.431406e-12
r0bs 0b_s n1 2.476828e-01
l0bs 0b_s n1 5.005299e-14
c0 c0 g 4.454149e-15
r0g c0 c0_g 2.663629e+04
c0g c0_g g 4.373533e-17
r1a n1 1a_m 2.362882e-02
l1a 1a_m 1a_s 1.431406e-12
r1as 1a_s c1 2.476828e-01
l1as 1a_s c1 5.005299e-14
r1b c1 1b_m 2.362882e-02
l1b 1b_m 1b_s 1.431406e-12
r1bs 1b_s n2 2.476828e-01
l1bs 1b_s n2 5.005299e-14
c1 c1 g 4.454149e-15
r1g c1 c1_g 2.663629e+04
c1g c1_g g 4.373533e-17
r2a n2 2a_m 2.362882e-02
l2a 2a_m 2a_s 1.431406e-12
r2as 2a_s c2 2.476828e-01
l2as 2a_s c2 5.005299e-14
r2b c2 2b_m 2.362882e-02
l2b 2b_m 2b_s 1.431406e-12
r2bs 2b_s n3 2.476828e-01
l2bs 2b_s n3 5.005299e-14
c2 c2 g 4.454149e-15
r2g c2 c2_g 2.663629e+04
c2g c2_g g 4.373533e-17
r3a n3 3a_m 2.362882e-02
l3a 3a_m 3a_s 1.431406e-12
r3as 3a_s c3 2.476828e-01
l3as 3a_s c3 5.005299e-14
r3b c3 3b_m 2.362882e-02
l3b 3b_m 3b_s 1.431406e-12
r3bs 3b_s n4 2.476828e-01
l3bs 3b_s n4 5.005299e-14
c3 c3 g 4.454149e-15
r3g c3 c3_g 2.663629e+04
c3g c3_g g 4.373533e-17
r4a n4 4a_m 2.362882e-02
l4a 4a_m 4a_s 1.431406e-12
r4as 4a_s c4 2.476828e-01
l4as 4a_s c4 5.005299e-14
r4b c4 4b_m 2.362882e-02
l4b 4b_m 4b_s 1.431406e-12
r4bs 4b_s n5 2.476828e-01
l4bs 4b_s n5 5.005299e-14
c4 c4 g 4.454149e-15
r4g c4 c4_g 2.663629e+04
c4g c4_g g 4.373533e-17
r5a n5 5a_m 2.362882e-02
l5a 5a_m 5a_s 1.431406e-12
r5as 5a_s c5 2.476828e-01
l5as 5a_s c5 5.005299e-14
r5b c5 5b_m 2.362882e-02
l5b 5b_m 5b_s 1.431406e-12
r5bs 5b_s n6 2.476828e-01
l5bs 5b_s n6 5.005299e-14
c5 c5 g 4.454149e-15
r5g c5 c5_g 2.663629e+04
c5g c5_g g 4.373533e-17
r6a n6 6a_m 2.362882e-02
l6a 6a_m 6a_s 1.431406e-12
r6as 6a_s c6 2.476828e-01
l6as 6a_s c6 5.005299e-14
r6b c6 6b_m 2.362882e-02
l6b 6b_m 6b_s 1.431406e-12
r6bs 6b_s n7 2.476828e-01
l6bs 6b_s n7 5.005299e-14
c6 c6 g 4.454149e-15
r6g c6 c6_g 2.663629e+04
c6g c6_g g 4.373533e-17
r7a n7 7a_m 2.362882e-02
l7a 7a_m 7a_s 1.431406e-12
r7as 7a_s c7 2.476828e-01
l7as 7a_s c7 5.005299e-14
r7b c7 7b_m 2.362882e-02
l7b 7b_m 7b_s 1.431406e-12
r7bs 7b_s n8 2.476828e-01
l7bs 7b_s n8 5.005299e-14
c7 c7 g 4.454149e-15
r7g c7 c7_g 2.663629e+04
c7g c7_g g 4.373533e-17
r8a n8 8a_m 2.362882e-02
l8a 8a_m 8a_s 1.431406e-12
r8as 8a_s c8 2.476828e-01
l8as 8a_s c8 5.005299e-14
r8b c8 8b_m 2.362882e-02
l8b 8b_m 8b_s 1.431406e-12
r8bs 8b_s b 2.476828e-01
l8bs 8b_s b 5.005299e-14
c8 c8 g 4.454149e-15
r8g c8 c8_g 2.663629e+04
c8g c8_g g 4.373533e-17
.ends

.subckt wamp3 tap out vcc sense gnd
xinput_stub tap input_end gnd wamp3_input_stub
rinput_bypass_1_lead input_end input_bypass_1_lead_inner 0.308058
linput_bypass_1_lead input_bypass_1_lead_inner input_bypass_1_plate 1.45918e-12
xinput_bypass_1 input_bypass_1_plate gnd cap_cmim w=16.05u l=16.05u
rinput_bypass_2_lead input_end input_bypass_2_lead_inner 0.308058
linput_bypass_2_lead input_bypass_2_lead_inner input_bypass_2_plate 1.45918e-12
xinput_bypass_2 input_bypass_2_plate gnd cap_cmim w=16.05u l=16.05u
rinput_bypass_3_lead input_end input_bypass_3_lead_inner 0.308058
linput_bypass_3_lead input_bypass_3_lead_inner input_bypass_3_plate 1.45918e-12
xinput_bypass_3 input_bypass_3_plate gnd cap_cmim w=16.05u l=16.05u
rinput_bypass_4_lead input_end input_bypass_4_lead_inner 0.308058
linput_bypass_4_lead input_bypass_4_lead_inner input_bypass_4_plate 1.45918e-12
xinput_bypass_4 input_bypass_4_plate gnd cap_cmim w=16.05u l=16.05u
xinput_mim tap base cap_cmim w=7.43u l=7.43u
xq_collector_bus_1 collector_1 collector_2 gnd wamp_bus
xq_collector_bus_2 collector_2 collector_3 gnd wamp_bus
xq_collector_bus_3 collector_3 collector gnd wamp_bus
xq_collector_bus_4 collector collector_5 gnd wamp_bus
xq_collector_bus_5 collector_5 collector_6 gnd wamp_bus
xq_collector_bus_6 collector_6 collector_7 gnd wamp_bus
xq_base_bus_1 base_1 base_2 gnd wamp_bus
xq_base_bus_2 base_2 base_3 gnd wamp_bus
xq_base_bus_3 base_3 base gnd wamp_bus
xq_base_bus_4 base base_5 gnd wamp_bus
xq_base_bus_5 base_5 base_6 gnd wamp_bus
xq_base_bus_6 base_6 base_7 gnd wamp_bus
rq1_collector collector_1 q1_collector_inner 1.415
lq1_collector q1_collector_inner q1_c 5.5085e-12
rq1_base base_1 q1_base_inner 1.415
lq1_base q1_base_inner q1_b 5.5085e-12
rq1_emitter q1_e q1_emitter_inner 0.264
lq1_emitter q1_emitter_inner gnd 1.19955e-12
xq1 q1_c q1_b q1_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq2_collector collector_2 q2_collector_inner 1.415
lq2_collector q2_collector_inner q2_c 5.5085e-12
rq2_base base_2 q2_base_inner 1.415
lq2_base q2_base_inner q2_b 5.5085e-12
rq2_emitter q2_e q2_emitter_inner 0.264
lq2_emitter q2_emitter_inner gnd 1.19955e-12
xq2 q2_c q2_b q2_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq3_collector collector_3 q3_collector_inner 1.415
lq3_collector q3_collector_inner q3_c 5.5085e-12
rq3_base base_3 q3_base_inner 1.415
lq3_base q3_base_inner q3_b 5.5085e-12
rq3_emitter q3_e q3_emitter_inner 0.264
lq3_emitter q3_emitter_inner gnd 1.19955e-12
xq3 q3_c q3_b q3_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq4_collector collector q4_collector_inner 1.415
lq4_collector q4_collector_inner q4_c 5.5085e-12
rq4_base base q4_base_inner 1.415
lq4_base q4_base_inner q4_b 5.5085e-12
rq4_emitter q4_e q4_emitter_inner 0.264
lq4_emitter q4_emitter_inner gnd 1.19955e-12
xq4 q4_c q4_b q4_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq5_collector collector_5 q5_collector_inner 1.415
lq5_collector q5_collector_inner q5_c 5.5085e-12
rq5_base base_5 q5_base_inner 1.415
lq5_base q5_base_inner q5_b 5.5085e-12
rq5_emitter q5_e q5_emitter_inner 0.264
lq5_emitter q5_emitter_inner gnd 1.19955e-12
xq5 q5_c q5_b q5_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq6_collector collector_6 q6_collector_inner 1.415
lq6_collector q6_collector_inner q6_c 5.5085e-12
rq6_base base_6 q6_base_inner 1.415
lq6_base q6_base_inner q6_b 5.5085e-12
rq6_emitter q6_e q6_emitter_inner 0.264
lq6_emitter q6_emitter_inner gnd 1.19955e-12
xq6 q6_c q6_b q6_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq7_collector collector_7 q7_collector_inner 1.415
lq7_collector q7_collector_inner q7_c 5.5085e-12
rq7_base base_7 q7_base_inner 1.415
lq7_base q7_base_inner q7_b 5.5085e-12
rq7_emitter q7_e q7_emitter_inner 0.264
lq7_emitter q7_emitter_inner gnd 1.19955e-12
xq7 q7_c q7_b q7_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
xoutput_stub collector sense gnd wamp3_output_stub
xoutput_damping1 sense output_bypass gnd rppd w=10u l=0.525u b=0
xoutput_damping2 sense output_bypass gnd rppd w=10u l=0.525u b=0
xoutput_damping3 sense output_bypass gnd rppd w=10u l=0.525u b=0
xoutput_damping4 sense output_bypass gnd rppd w=10u l=0.525u b=0
routput_bypass_1_lead output_bypass output_bypass_1_lead_inner 0.308058
loutput_bypass_1_lead output_bypass_1_lead_inner output_bypass_1_plate 1.45918e-12
xoutput_bypass_1 output_bypass_1_plate gnd cap_cmim w=16.05u l=16.05u
routput_bypass_2_lead output_bypass output_bypass_2_lead_inner 0.308058
loutput_bypass_2_lead output_bypass_2_lead_inner output_bypass_2_plate 1.45918e-12
xoutput_bypass_2 output_bypass_2_plate gnd cap_cmim w=16.05u l=16.05u
routput_bypass_3_lead output_bypass output_bypass_3_lead_inner 0.308058
loutput_bypass_3_lead output_bypass_3_lead_inner output_bypass_3_plate 1.45918e-12
xoutput_bypass_3 output_bypass_3_plate gnd cap_cmim w=16.05u l=16.05u
routput_bypass_4_lead output_bypass output_bypass_4_lead_inner 0.308058
loutput_bypass_4_lead output_bypass_4_lead_inner output_bypass_4_plate 1.45918e-12
xoutput_bypass_4 output_bypass_4_plate gnd cap_cmim w=16.05u l=16.05u
xoutput_mim collector out cap_cmim w=11.78u l=11.78u
xoutput_shunt1 out gnd gnd rppd w=1u l=7.51u b=0
xsense1 vcc sense gnd rppd w=5.65u l=1u b=0
xsense2 vcc sense gnd rppd w=5.65u l=1u b=0
* reference drop and master current
xreference vcc reference gnd rppd w=2u l=43.8u b=0
xmaster_resistor reference master gnd rppd w=1u l=112u b=0
xmaster master master gnd gnd sg13_lv_nmos w=8u l=16u ng=1
* common-gate comparator
xsense_side gate gate sense vcc sg13_lv_pmos w=80u l=2u ng=8
xreference_side error gate reference vcc sg13_lv_pmos w=80u l=2u ng=8
xsense_sink gate master gnd gnd sg13_lv_nmos w=4u l=16u ng=1
xreference_sink error master gnd gnd sg13_lv_nmos w=4u l=16u ng=1
* base feed
xfeed sense feed gnd rppd w=0.5u l=11.425u b=0
xbase_feed feed base gnd rppd w=0.5u l=4.45u b=0
xfeed_pull feed error gnd gnd sg13_lv_nmos w=1.75u l=2u ng=1
* the compensation returns to vcc, so that a supply ramp lifts the error node and the tap starts off
xcompensation error zero cap_cmim w=60u l=60u
xzero zero vcc gnd rppd w=0.5u l=3.86u b=0
rvcc_bypass_1_lead vcc vcc_bypass_1_lead_inner 0.304388
lvcc_bypass_1_lead vcc_bypass_1_lead_inner vcc_bypass_1_plate 1.45198e-12
xvcc_bypass_1 vcc_bypass_1_plate gnd cap_cmim w=16.76u l=16.76u
rvcc_bypass_2_lead vcc vcc_bypass_2_lead_inner 0.304388
lvcc_bypass_2_lead vcc_bypass_2_lead_inner vcc_bypass_2_plate 1.45198e-12
xvcc_bypass_2 vcc_bypass_2_plate gnd cap_cmim w=16.76u l=16.76u
rvcc_bypass_3_lead vcc vcc_bypass_3_lead_inner 0.304388
lvcc_bypass_3_lead vcc_bypass_3_lead_inner vcc_bypass_3_plate 1.45198e-12
xvcc_bypass_3 vcc_bypass_3_plate gnd cap_cmim w=16.76u l=16.76u
rvcc_bypass_4_lead vcc vcc_bypass_4_lead_inner 0.304388
lvcc_bypass_4_lead vcc_bypass_4_lead_inner vcc_bypass_4_plate 1.45198e-12
xvcc_bypass_4 vcc_bypass_4_plate gnd cap_cmim w=16.76u l=16.76u
rvcc_bypass_5_lead vcc vcc_bypass_5_lead_inner 0.304388
lvcc_bypass_5_lead vcc_bypass_5_lead_inner vcc_bypass_5_plate 1.45198e-12
xvcc_bypass_5 vcc_bypass_5_plate gnd cap_cmim w=16.76u l=16.76u
rvcc_bypass_6_lead vcc vcc_bypass_6_lead_inner 0.304388
lvcc_bypass_6_lead vcc_bypass_6_lead_inner vcc_bypass_6_plate 1.45198e-12
xvcc_bypass_6 vcc_bypass_6_plate gnd cap_cmim w=16.76u l=16.76u
rvcc_bypass_7_lead vcc vcc_bypass_7_lead_inner 0.304388
lvcc_bypass_7_lead vcc_bypass_7_lead_inner vcc_bypass_7_plate 1.45198e-12
xvcc_bypass_7 vcc_bypass_7_plate gnd cap_cmim w=16.76u l=16.76u
rvcc_bypass_8_lead vcc vcc_bypass_8_lead_inner 0.304388
lvcc_bypass_8_lead vcc_bypass_8_lead_inner vcc_bypass_8_plate 1.45198e-12
xvcc_bypass_8 vcc_bypass_8_plate gnd cap_cmim w=16.76u l=16.76u
rvcc_bypass_9_lead vcc vcc_bypass_9_lead_inner 0.304388
lvcc_bypass_9_lead vcc_bypass_9_lead_inner vcc_bypass_9_plate 1.45198e-12
xvcc_bypass_9 vcc_bypass_9_plate gnd cap_cmim w=16.76u l=16.76u
rvcc_bypass_10_lead vcc vcc_bypass_10_lead_inner 0.304388
lvcc_bypass_10_lead vcc_bypass_10_lead_inner vcc_bypass_10_plate 1.45198e-12
xvcc_bypass_10 vcc_bypass_10_plate gnd cap_cmim w=16.76u l=16.76u
rvcc_bypass_11_lead vcc vcc_bypass_11_lead_inner 0.304388
lvcc_bypass_11_lead vcc_bypass_11_lead_inner vcc_bypass_11_plate 1.45198e-12
xvcc_bypass_11 vcc_bypass_11_plate gnd cap_cmim w=16.76u l=16.76u
.ends

.subckt wamp4_input_stub a b g
* 10.247 um x 165.049 um, 9 sections; R, L, G and C fitted within 0.66, 0.08, 5.65, 0.17 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 5.300729e-02
l0a 0a_m 0a_s 3.343244e-12
r0as 0a_s c0 9.421859e-02
l0as 0a_s c0 7.434701e-14
r0b c0 0b_m 5.300729e-02
l0b 0b_m 0b_s 3.343244e-12
r0bs 0b_s n1 9.421859e-02
l0bs 0b_s n1 7.434701e-14
c0 c0 g 1.876402e-15
r0g c0 c0_g 6.508913e+04
c0g c0_g g 1.789769e-17
r1a n1 1a_m 5.300729e-02
l1a 1a_m 1a_s 3.343244e-12
r1as 1a_s c1 9.421859e-02
l1as 1a_s c1 7.434701e-14
r1b c1 1b_m 5.300729e-02
l1b 1b_m 1b_s 3.343244e-12
r1bs 1b_s n2 9.421859e-02
l1bs 1b_s n2 7.434701e-14
c1 c1 g 1.876402e-15
r1g c1 c1_g 6.508913e+04
c1g c1_g g 1.789769e-17
r2a n2 2a_m 5.300729e-02
l2a 2a_m 2a_s 3.343244e-12
r2as 2a_s c2 9.421859e-02
l2as 2a_s c2 7.434701e-14
r2b c2 2b_m 5.300729e-02
l2b 2b_m 2b_s 3.343244e-12
r2bs 2b_s n3 9.421859e-02
l2bs 2b_s n3 7.434701e-14
c2 c2 g 1.876402e-15
r2g c2 c2_g 6.508913e+04
c2g c2_g g 1.789769e-17
r3a n3 3a_m 5.300729e-02
l3a 3a_m 3a_s 3.343244e-12
r3as 3a_s c3 9.421859e-02
l3as 3a_s c3 7.434701e-14
r3b c3 3b_m 5.300729e-02
l3b 3b_m 3b_s 3.343244e-12
r3bs 3b_s n4 9.421859e-02
l3bs 3b_s n4 7.434701e-14
c3 c3 g 1.876402e-15
r3g c3 c3_g 6.508913e+04
c3g c3_g g 1.789769e-17
r4a n4 4a_m 5.300729e-02
l4a 4a_m 4a_s 3.343244e-12
r4as 4a_s c4 9.421859e-02
l4as 4a_s c4 7.434701e-14
r4b c4 4b_m 5.300729e-02
l4b 4b_m 4b_s 3.343244e-12
r4bs 4b_s n5 9.421859e-02
l4bs 4b_s n5 7.434701e-14
c4 c4 g 1.876402e-15
r4g c4 c4_g 6.508913e+04
c4g c4_g g 1.789769e-17
r5a n5 5a_m 5.300729e-02
l5a 5a_m 5a_s 3.343244e-12
r5as 5a_s c5 9.421859e-02
l5as 5a_s c5 7.434701e-14
r5b c5 5b_m 5.300729e-02
l5b 5b_m 5b_s 3.343244e-12
r5bs 5b_s n6 9.421859e-02
l5bs 5b_s n6 7.434701e-14
c5 c5 g 1.876402e-15
r5g c5 c5_g 6.508913e+04
c5g c5_g g 1.789769e-17
r6a n6 6a_m 5.300729e-02
l6a 6a_m 6a_s 3.343244e-12
r6as 6a_s c6 9.421859e-02
l6as 6a_s c6 7.434701e-14
r6b c6 6b_m 5.300729e-02
l6b 6b_m 6b_s 3.343244e-12
r6bs 6b_s n7 9.421859e-02
l6bs 6b_s n7 7.434701e-14
c6 c6 g 1.876402e-15
r6g c6 c6_g 6.508913e+04
c6g c6_g g 1.789769e-17
r7a n7 7a_m 5.300729e-02
l7a 7a_m 7a_s 3.343244e-12
r7as 7a_s c7 9.421859e-02
l7as 7a_s c7 7.434701e-14
r7b c7 7b_m 5.300729e-02
l7b 7b_m 7b_s 3.343244e-12
r7bs 7b_s n8 9.421859e-02
l7bs 7b_s n8 7.434701e-14
c7 c7 g 1.876402e-15
r7g c7 c7_g 6.508913e+04
c7g c7_g g 1.789769e-17
r8a n8 8a_m 5.300729e-02
l8a 8a_m 8a_s 3.343244e-12
r8as 8a_s c8 9.421859e-02
l8as 8a_s c8 7.434701e-14
r8b c8 8b_m 5.300729e-02
l8b 8b_m 8b_s 3.343244e-12
r8bs 8b_s b 9.421859e-02
l8bs 8b_s b 7.434701e-14
c8 c8 g 1.876402e-15
r8g c8 c8_g 6.508913e+04
c8g c8_g g 1.789769e-17
.ends

.subckt wamp4_output_stub a b g
* 10.247 um x 167.944 um, 9 sections; R, L, G and C fitted within 0.66, 0.08, 5.65, 0.17 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 5.393725e-02
l0a 0a_m 0a_s 3.401898e-12
r0as 0a_s c0 9.587155e-02
l0as 0a_s c0 7.565134e-14
r0b c0 0b_m 5.393725e-02
l0b 0b_m 0b_s 3.401898e-12
r0bs 0b_s n1 9.587155e-02
l0bs 0b_s n1 7.565134e-14
c0 c0 g 1.909322e-15
r0g c0 c0_g 6.396690e+04
c0g c0_g g 1.821168e-17
r1a n1 1a_m 5.393725e-02
l1a 1a_m 1a_s 3.401898e-12
r1as 1a_s c1 9.587155e-02
l1as 1a_s c1 7.565134e-14
r1b c1 1b_m 5.393725e-02
l1b 1b_m 1b_s 3.401898e-12
r1bs 1b_s n2 9.587155e-02
l1bs 1b_s n2 7.565134e-14
c1 c1 g 1.909322e-15
r1g c1 c1_g 6.396690e+04
c1g c1_g g 1.821168e-17
r2a n2 2a_m 5.393725e-02
l2a 2a_m 2a_s 3.401898e-12
r2as 2a_s c2 9.587155e-02
l2as 2a_s c2 7.565134e-14
r2b c2 2b_m 5.393725e-02
l2b 2b_m 2b_s 3.401898e-12
r2bs 2b_s n3 9.587155e-02
l2bs 2b_s n3 7.565134e-14
c2 c2 g 1.909322e-15
r2g c2 c2_g 6.396690e+04
c2g c2_g g 1.821168e-17
r3a n3 3a_m 5.393725e-02
l3a 3a_m 3a_s 3.401898e-12
r3as 3a_s c3 9.587155e-02
l3as 3a_s c3 7.565134e-14
r3b c3 3b_m 5.393725e-02
l3b 3b_m 3b_s 3.401898e-12
r3bs 3b_s n4 9.587155e-02
l3bs 3b_s n4 7.565134e-14
c3 c3 g 1.909322e-15
r3g c3 c3_g 6.396690e+04
c3g c3_g g 1.821168e-17
r4a n4 4a_m 5.393725e-02
l4a 4a_m 4a_s 3.401898e-12
r4as 4a_s c4 9.587155e-02
l4as 4a_s c4 7.565134e-14
r4b c4 4b_m 5.393725e-02
l4b 4b_m 4b_s 3.401898e-12
r4bs 4b_s n5 9.587155e-02
l4bs 4b_s n5 7.565134e-14
c4 c4 g 1.909322e-15
r4g c4 c4_g 6.396690e+04
c4g c4_g g 1.821168e-17
r5a n5 5a_m 5.393725e-02
l5a 5a_m 5a_s 3.401898e-12
r5as 5a_s c5 9.587155e-02
l5as 5a_s c5 7.565134e-14
r5b c5 5b_m 5.393725e-02
l5b 5b_m 5b_s 3.401898e-12
r5bs 5b_s n6 9.587155e-02
l5bs 5b_s n6 7.565134e-14
c5 c5 g 1.909322e-15
r5g c5 c5_g 6.396690e+04
c5g c5_g g 1.821168e-17
r6a n6 6a_m 5.393725e-02
l6a 6a_m 6a_s 3.401898e-12
r6as 6a_s c6 9.587155e-02
l6as 6a_s c6 7.565134e-14
r6b c6 6b_m 5.393725e-02
l6b 6b_m 6b_s 3.401898e-12
r6bs 6b_s n7 9.587155e-02
l6bs 6b_s n7 7.565134e-14
c6 c6 g 1.909322e-15
r6g c6 c6_g 6.396690e+04
c6g c6_g g 1.821168e-17
r7a n7 7a_m 5.393725e-02
l7a 7a_m 7a_s 3.401898e-12
r7as 7a_s c7 9.587155e-02
l7as 7a_s c7 7.565134e-14
r7b c7 7b_m 5.393725e-02
l7b 7b_m 7b_s 3.401898e-12
r7bs 7b_s n8 9.587155e-02
l7bs 7b_s n8 7.565134e-14
c7 c7 g 1.909322e-15
r7g c7 c7_g 6.396690e+04
c7g c7_g g 1.821168e-17
r8a n8 8a_m 5.393725e-02
l8a 8a_m 8a_s 3.401898e-12
r8as 8a_s c8 9.587155e-02
l8as 8a_s c8 7.565134e-14
r8b c8 8b_m 5.393725e-02
l8b 8b_m 8b_s 3.401898e-12
r8bs 8b_s b 9.587155e-02
l8bs 8b_s b 7.565134e-14
c8 c8 g 1.909322e-15
r8g c8 c8_g 6.396690e+04
c8g c8_g g 1.821168e-17
.ends

.subckt wamp4 tap out vcc sense gnd
xinput_stub tap input_end gnd wamp4_input_stub
rinput_bypass_1_lead input_end input_bypass_1_lead_inner 0.312461
linput_bypass_1_lead input_bypass_1_lead_inner input_bypass_1_plate 1.47283e-12
xinput_bypass_1 input_bypass_1_plate gnd cap_cmim w=14.85u l=14.85u
rinput_bypass_2_lead input_end input_bypass_2_lead_inner 0.312461
linput_bypass_2_lead input_bypass_2_lead_inner input_bypass_2_plate 1.47283e-12
xinput_bypass_2 input_bypass_2_plate gnd cap_cmim w=14.85u l=14.85u
xinput_mim tap base cap_cmim w=4.85u l=4.85u
xq_collector_bus_1 collector_1 collector gnd wamp_bus
xq_collector_bus_2 collector collector_3 gnd wamp_bus
xq_base_bus_1 base_1 base gnd wamp_bus
xq_base_bus_2 base base_3 gnd wamp_bus
rq1_collector collector_1 q1_collector_inner 1.415
lq1_collector q1_collector_inner q1_c 5.5085e-12
rq1_base base_1 q1_base_inner 1.415
lq1_base q1_base_inner q1_b 5.5085e-12
rq1_emitter q1_e q1_emitter_inner 0.264
lq1_emitter q1_emitter_inner gnd 1.19955e-12
xq1 q1_c q1_b q1_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq2_collector collector q2_collector_inner 1.415
lq2_collector q2_collector_inner q2_c 5.5085e-12
rq2_base base q2_base_inner 1.415
lq2_base q2_base_inner q2_b 5.5085e-12
rq2_emitter q2_e q2_emitter_inner 0.264
lq2_emitter q2_emitter_inner gnd 1.19955e-12
xq2 q2_c q2_b q2_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq3_collector collector_3 q3_collector_inner 1.415
lq3_collector q3_collector_inner q3_c 5.5085e-12
rq3_base base_3 q3_base_inner 1.415
lq3_base q3_base_inner q3_b 5.5085e-12
rq3_emitter q3_e q3_emitter_inner 0.264
lq3_emitter q3_emitter_inner gnd 1.19955e-12
xq3 q3_c q3_b q3_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
xoutput_stub collector sense gnd wamp4_output_stub
xoutput_damping1 sense output_bypass gnd rppd w=9.16u l=1u b=0
xoutput_damping2 sense output_bypass gnd rppd w=9.16u l=1u b=0
xoutput_damping3 sense output_bypass gnd rppd w=9.16u l=1u b=0
routput_bypass_1_lead output_bypass output_bypass_1_lead_inner 0.312461
loutput_bypass_1_lead output_bypass_1_lead_inner output_bypass_1_plate 1.47283e-12
xoutput_bypass_1 output_bypass_1_plate gnd cap_cmim w=14.85u l=14.85u
routput_bypass_2_lead output_bypass output_bypass_2_lead_inner 0.312461
loutput_bypass_2_lead output_bypass_2_lead_inner output_bypass_2_plate 1.47283e-12
xoutput_bypass_2 output_bypass_2_plate gnd cap_cmim w=14.85u l=14.85u
xoutput_mim collector out cap_cmim w=7.69u l=7.69u
xoutput_shunt1 out gnd gnd rppd w=1u l=7.51u b=0
xsense1 vcc sense gnd rppd w=2.37u l=1u b=0
* reference drop and master current
xreference vcc reference gnd rppd w=2u l=43.8u b=0
xmaster_resistor reference master gnd rppd w=1u l=112u b=0
xmaster master master gnd gnd sg13_lv_nmos w=8u l=16u ng=1
* common-gate comparator
xsense_side gate gate sense vcc sg13_lv_pmos w=80u l=2u ng=8
xreference_side error gate reference vcc sg13_lv_pmos w=80u l=2u ng=8
xsense_sink gate master gnd gnd sg13_lv_nmos w=4u l=16u ng=1
xreference_sink error master gnd gnd sg13_lv_nmos w=4u l=16u ng=1
* base feed
xfeed sense feed gnd rppd w=0.5u l=27.03u b=0
xbase_feed feed base gnd rppd w=0.5u l=10.75u b=0
xfeed_pull feed error gnd gnd sg13_lv_nmos w=0.75u l=2u ng=1
* the compensation returns to vcc, so that a supply ramp lifts the error node and the tap starts off
xcompensation error zero cap_cmim w=60u l=60u
xzero zero vcc gnd rppd w=0.5u l=3.86u b=0
rvcc_bypass_1_lead vcc vcc_bypass_1_lead_inner 0.306142
lvcc_bypass_1_lead vcc_bypass_1_lead_inner vcc_bypass_1_plate 1.45679e-12
xvcc_bypass_1 vcc_bypass_1_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_2_lead vcc vcc_bypass_2_lead_inner 0.306142
lvcc_bypass_2_lead vcc_bypass_2_lead_inner vcc_bypass_2_plate 1.45679e-12
xvcc_bypass_2 vcc_bypass_2_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_3_lead vcc vcc_bypass_3_lead_inner 0.306142
lvcc_bypass_3_lead vcc_bypass_3_lead_inner vcc_bypass_3_plate 1.45679e-12
xvcc_bypass_3 vcc_bypass_3_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_4_lead vcc vcc_bypass_4_lead_inner 0.306142
lvcc_bypass_4_lead vcc_bypass_4_lead_inner vcc_bypass_4_plate 1.45679e-12
xvcc_bypass_4 vcc_bypass_4_plate gnd cap_cmim w=16.28u l=16.28u
rvcc_bypass_5_lead vcc vcc_bypass_5_lead_inner 0.306142
lvcc_bypass_5_lead vcc_bypass_5_lead_inner vcc_bypass_5_plate 1.45679e-12
xvcc_bypass_5 vcc_bypass_5_plate gnd cap_cmim w=16.28u l=16.28u
.ends

.subckt wamp tap1 tap2 tap3 tap4 out1 out2 out3 out4 vcc1 vcc2 vcc3 vcc4 sense1 sense2 sense3 sense4 gnd
xwamp1 tap1 out1 vcc1 sense1 gnd wamp1
xwamp2 tap2 out2 vcc2 sense2 gnd wamp2
xwamp3 tap3 out3 vcc3 sense3 gnd wamp3
xwamp4 tap4 out4 vcc4 sense4 gnd wamp4
.ends
