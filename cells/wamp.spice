* wamp
* written by runtap.cells.netlist from runtap.design; edit those, not this file
.subckt wamp1_input_stub a b g
* 4.010 um x 227.839 um, 12 sections; R, L, G and C fitted within 1.03, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 7.868997e-02
l0a 0a_m 0a_s 4.609791e-12
r0as 0a_s c0 1.405994e-01
l0as 0a_s c0 1.380991e-13
r0b c0 0b_m 7.868997e-02
l0b 0b_m 0b_s 4.609791e-12
r0bs 0b_s n1 1.405994e-01
l0bs 0b_s n1 1.380991e-13
c0 c0 g 1.458775e-15
r0g c0 c0_g 8.386068e+04
c0g c0_g g 1.389129e-17
r1a n1 1a_m 7.868997e-02
l1a 1a_m 1a_s 4.609791e-12
r1as 1a_s c1 1.405994e-01
l1as 1a_s c1 1.380991e-13
r1b c1 1b_m 7.868997e-02
l1b 1b_m 1b_s 4.609791e-12
r1bs 1b_s n2 1.405994e-01
l1bs 1b_s n2 1.380991e-13
c1 c1 g 1.458775e-15
r1g c1 c1_g 8.386068e+04
c1g c1_g g 1.389129e-17
r2a n2 2a_m 7.868997e-02
l2a 2a_m 2a_s 4.609791e-12
r2as 2a_s c2 1.405994e-01
l2as 2a_s c2 1.380991e-13
r2b c2 2b_m 7.868997e-02
l2b 2b_m 2b_s 4.609791e-12
r2bs 2b_s n3 1.405994e-01
l2bs 2b_s n3 1.380991e-13
c2 c2 g 1.458775e-15
r2g c2 c2_g 8.386068e+04
c2g c2_g g 1.389129e-17
r3a n3 3a_m 7.868997e-02
l3a 3a_m 3a_s 4.609791e-12
r3as 3a_s c3 1.405994e-01
l3as 3a_s c3 1.380991e-13
r3b c3 3b_m 7.868997e-02
l3b 3b_m 3b_s 4.609791e-12
r3bs 3b_s n4 1.405994e-01
l3bs 3b_s n4 1.380991e-13
c3 c3 g 1.458775e-15
r3g c3 c3_g 8.386068e+04
c3g c3_g g 1.389129e-17
r4a n4 4a_m 7.868997e-02
l4a 4a_m 4a_s 4.609791e-12
r4as 4a_s c4 1.405994e-01
l4as 4a_s c4 1.380991e-13
r4b c4 4b_m 7.868997e-02
l4b 4b_m 4b_s 4.609791e-12
r4bs 4b_s n5 1.405994e-01
l4bs 4b_s n5 1.380991e-13
c4 c4 g 1.458775e-15
r4g c4 c4_g 8.386068e+04
c4g c4_g g 1.389129e-17
r5a n5 5a_m 7.868997e-02
l5a 5a_m 5a_s 4.609791e-12
r5as 5a_s c5 1.405994e-01
l5as 5a_s c5 1.380991e-13
r5b c5 5b_m 7.868997e-02
l5b 5b_m 5b_s 4.609791e-12
r5bs 5b_s n6 1.405994e-01
l5bs 5b_s n6 1.380991e-13
c5 c5 g 1.458775e-15
r5g c5 c5_g 8.386068e+04
c5g c5_g g 1.389129e-17
r6a n6 6a_m 7.868997e-02
l6a 6a_m 6a_s 4.609791e-12
r6as 6a_s c6 1.405994e-01
l6as 6a_s c6 1.380991e-13
r6b c6 6b_m 7.868997e-02
l6b 6b_m 6b_s 4.609791e-12
r6bs 6b_s n7 1.405994e-01
l6bs 6b_s n7 1.380991e-13
c6 c6 g 1.458775e-15
r6g c6 c6_g 8.386068e+04
c6g c6_g g 1.389129e-17
r7a n7 7a_m 7.868997e-02
l7a 7a_m 7a_s 4.609791e-12
r7as 7a_s c7 1.405994e-01
l7as 7a_s c7 1.380991e-13
r7b c7 7b_m 7.868997e-02
l7b 7b_m 7b_s 4.609791e-12
r7bs 7b_s n8 1.405994e-01
l7bs 7b_s n8 1.380991e-13
c7 c7 g 1.458775e-15
r7g c7 c7_g 8.386068e+04
c7g c7_g g 1.389129e-17
r8a n8 8a_m 7.868997e-02
l8a 8a_m 8a_s 4.609791e-12
r8as 8a_s c8 1.405994e-01
l8as 8a_s c8 1.380991e-13
r8b c8 8b_m 7.868997e-02
l8b 8b_m 8b_s 4.609791e-12
r8bs 8b_s n9 1.405994e-01
l8bs 8b_s n9 1.380991e-13
c8 c8 g 1.458775e-15
r8g c8 c8_g 8.386068e+04
c8g c8_g g 1.389129e-17
r9a n9 9a_m 7.868997e-02
l9a 9a_m 9a_s 4.609791e-12
r9as 9a_s c9 1.405994e-01
l9as 9a_s c9 1.380991e-13
r9b c9 9b_m 7.868997e-02
l9b 9b_m 9b_s 4.609791e-12
r9bs 9b_s n10 1.405994e-01
l9bs 9b_s n10 1.380991e-13
c9 c9 g 1.458775e-15
r9g c9 c9_g 8.386068e+04
c9g c9_g g 1.389129e-17
r10a n10 10a_m 7.868997e-02
l10a 10a_m 10a_s 4.609791e-12
r10as 10a_s c10 1.405994e-01
l10as 10a_s c10 1.380991e-13
r10b c10 10b_m 7.868997e-02
l10b 10b_m 10b_s 4.609791e-12
r10bs 10b_s n11 1.405994e-01
l10bs 10b_s n11 1.380991e-13
c10 c10 g 1.458775e-15
r10g c10 c10_g 8.386068e+04
c10g c10_g g 1.389129e-17
r11a n11 11a_m 7.868997e-02
l11a 11a_m 11a_s 4.609791e-12
r11as 11a_s c11 1.405994e-01
l11as 11a_s c11 1.380991e-13
r11b c11 11b_m 7.868997e-02
l11b 11b_m 11b_s 4.609791e-12
r11bs 11b_s b 1.405994e-01
l11bs 11b_s b 1.380991e-13
c11 c11 g 1.458775e-15
r11g c11 c11_g 8.386068e+04
c11g c11_g g 1.389129e-17
.ends

.subckt wamp1_output_stub a b g
* 4.010 um x 229.999 um, 12 sections; R, L, G and C fitted within 1.03, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 7.943607e-02
l0a 0a_m 0a_s 4.653499e-12
r0as 0a_s c0 1.419325e-01
l0as 0a_s c0 1.394085e-13
r0b c0 0b_m 7.943607e-02
l0b 0b_m 0b_s 4.653499e-12
r0bs 0b_s n1 1.419325e-01
l0bs 0b_s n1 1.394085e-13
c0 c0 g 1.472606e-15
r0g c0 c0_g 8.307302e+04
c0g c0_g g 1.402300e-17
r1a n1 1a_m 7.943607e-02
l1a 1a_m 1a_s 4.653499e-12
r1as 1a_s c1 1.419325e-01
l1as 1a_s c1 1.394085e-13
r1b c1 1b_m 7.943607e-02
l1b 1b_m 1b_s 4.653499e-12
r1bs 1b_s n2 1.419325e-01
l1bs 1b_s n2 1.394085e-13
c1 c1 g 1.472606e-15
r1g c1 c1_g 8.307302e+04
c1g c1_g g 1.402300e-17
r2a n2 2a_m 7.943607e-02
l2a 2a_m 2a_s 4.653499e-12
r2as 2a_s c2 1.419325e-01
l2as 2a_s c2 1.394085e-13
r2b c2 2b_m 7.943607e-02
l2b 2b_m 2b_s 4.653499e-12
r2bs 2b_s n3 1.419325e-01
l2bs 2b_s n3 1.394085e-13
c2 c2 g 1.472606e-15
r2g c2 c2_g 8.307302e+04
c2g c2_g g 1.402300e-17
r3a n3 3a_m 7.943607e-02
l3a 3a_m 3a_s 4.653499e-12
r3as 3a_s c3 1.419325e-01
l3as 3a_s c3 1.394085e-13
r3b c3 3b_m 7.943607e-02
l3b 3b_m 3b_s 4.653499e-12
r3bs 3b_s n4 1.419325e-01
l3bs 3b_s n4 1.394085e-13
c3 c3 g 1.472606e-15
r3g c3 c3_g 8.307302e+04
c3g c3_g g 1.402300e-17
r4a n4 4a_m 7.943607e-02
l4a 4a_m 4a_s 4.653499e-12
r4as 4a_s c4 1.419325e-01
l4as 4a_s c4 1.394085e-13
r4b c4 4b_m 7.943607e-02
l4b 4b_m 4b_s 4.653499e-12
r4bs 4b_s n5 1.419325e-01
l4bs 4b_s n5 1.394085e-13
c4 c4 g 1.472606e-15
r4g c4 c4_g 8.307302e+04
c4g c4_g g 1.402300e-17
r5a n5 5a_m 7.943607e-02
l5a 5a_m 5a_s 4.653499e-12
r5as 5a_s c5 1.419325e-01
l5as 5a_s c5 1.394085e-13
r5b c5 5b_m 7.943607e-02
l5b 5b_m 5b_s 4.653499e-12
r5bs 5b_s n6 1.419325e-01
l5bs 5b_s n6 1.394085e-13
c5 c5 g 1.472606e-15
r5g c5 c5_g 8.307302e+04
c5g c5_g g 1.402300e-17
r6a n6 6a_m 7.943607e-02
l6a 6a_m 6a_s 4.653499e-12
r6as 6a_s c6 1.419325e-01
l6as 6a_s c6 1.394085e-13
r6b c6 6b_m 7.943607e-02
l6b 6b_m 6b_s 4.653499e-12
r6bs 6b_s n7 1.419325e-01
l6bs 6b_s n7 1.394085e-13
c6 c6 g 1.472606e-15
r6g c6 c6_g 8.307302e+04
c6g c6_g g 1.402300e-17
r7a n7 7a_m 7.943607e-02
l7a 7a_m 7a_s 4.653499e-12
r7as 7a_s c7 1.419325e-01
l7as 7a_s c7 1.394085e-13
r7b c7 7b_m 7.943607e-02
l7b 7b_m 7b_s 4.653499e-12
r7bs 7b_s n8 1.419325e-01
l7bs 7b_s n8 1.394085e-13
c7 c7 g 1.472606e-15
r7g c7 c7_g 8.307302e+04
c7g c7_g g 1.402300e-17
r8a n8 8a_m 7.943607e-02
l8a 8a_m 8a_s 4.653499e-12
r8as 8a_s c8 1.419325e-01
l8as 8a_s c8 1.394085e-13
r8b c8 8b_m 7.943607e-02
l8b 8b_m 8b_s 4.653499e-12
r8bs 8b_s n9 1.419325e-01
l8bs 8b_s n9 1.394085e-13
c8 c8 g 1.472606e-15
r8g c8 c8_g 8.307302e+04
c8g c8_g g 1.402300e-17
r9a n9 9a_m 7.943607e-02
l9a 9a_m 9a_s 4.653499e-12
r9as 9a_s c9 1.419325e-01
l9as 9a_s c9 1.394085e-13
r9b c9 9b_m 7.943607e-02
l9b 9b_m 9b_s 4.653499e-12
r9bs 9b_s n10 1.419325e-01
l9bs 9b_s n10 1.394085e-13
c9 c9 g 1.472606e-15
r9g c9 c9_g 8.307302e+04
c9g c9_g g 1.402300e-17
r10a n10 10a_m 7.943607e-02
l10a 10a_m 10a_s 4.653499e-12
r10as 10a_s c10 1.419325e-01
l10as 10a_s c10 1.394085e-13
r10b c10 10b_m 7.943607e-02
l10b 10b_m 10b_s 4.653499e-12
r10bs 10b_s n11 1.419325e-01
l10bs 10b_s n11 1.394085e-13
c10 c10 g 1.472606e-15
r10g c10 c10_g 8.307302e+04
c10g c10_g g 1.402300e-17
r11a n11 11a_m 7.943607e-02
l11a 11a_m 11a_s 4.653499e-12
r11as 11a_s c11 1.419325e-01
l11as 11a_s c11 1.394085e-13
r11b c11 11b_m 7.943607e-02
l11b 11b_m 11b_s 4.653499e-12
r11bs 11b_s b 1.419325e-01
l11bs 11b_s b 1.394085e-13
c11 c11 g 1.472606e-15
r11g c11 c11_g 8.307302e+04
c11g c11_g g 1.402300e-17
.ends

.subckt wamp1 tap out vcc sense gnd
xinput_stub tap input_end gnd wamp1_input_stub
xinput_bypass input_end gnd cap_cmim w=13.28u l=13.28u
xinput_mim tap base cap_cmim w=3.21u l=3.21u
xq1 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xoutput_stub collector sense gnd wamp1_output_stub
xoutput_damping1 sense output_bypass gnd rppd w=5.49u l=1u b=0
xoutput_damping2 sense output_bypass gnd rppd w=5.49u l=1u b=0
xoutput_bypass output_bypass gnd cap_cmim w=13.28u l=13.28u
xoutput_mim collector out cap_cmim w=5.11u l=5.11u
xoutput_shunt1 out gnd gnd rppd w=1u l=7.51u b=0
xsense1 vcc sense gnd rppd w=1.79u l=1u b=0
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
xfeed sense feed gnd rppd w=0.5u l=81.645u b=0
xbase_feed feed base gnd rppd w=0.5u l=32.805u b=0
xfeed_pull feed error gnd gnd sg13_lv_nmos w=0.25u l=2u ng=1
* the compensation returns to vcc, so that a supply ramp lifts the error node and the tap starts off
xcompensation error zero cap_cmim w=60u l=60u
xzero zero vcc gnd rppd w=0.5u l=3.86u b=0
.ends

.subckt wamp2_input_stub a b g
* 49.531 um x 177.239 um, 10 sections; R, L, G and C fitted within 2.78, 0.08, 5.63, 0.13 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 2.259211e-02
l0a 0a_m 0a_s 1.363403e-12
r0as 0a_s c0 2.827605e-01
l0as 0a_s c0 5.191732e-14
r0b c0 0b_m 2.259211e-02
l0b 0b_m 0b_s 1.363403e-12
r0bs 0b_s n1 2.827605e-01
l0bs 0b_s n1 5.191732e-14
c0 c0 g 4.502394e-15
r0g c0 c0_g 2.632525e+04
c0g c0_g g 4.425208e-17
r1a n1 1a_m 2.259211e-02
l1a 1a_m 1a_s 1.363403e-12
r1as 1a_s c1 2.827605e-01
l1as 1a_s c1 5.191732e-14
r1b c1 1b_m 2.259211e-02
l1b 1b_m 1b_s 1.363403e-12
r1bs 1b_s n2 2.827605e-01
l1bs 1b_s n2 5.191732e-14
c1 c1 g 4.502394e-15
r1g c1 c1_g 2.632525e+04
c1g c1_g g 4.425208e-17
r2a n2 2a_m 2.259211e-02
l2a 2a_m 2a_s 1.363403e-12
r2as 2a_s c2 2.827605e-01
l2as 2a_s c2 5.191732e-14
r2b c2 2b_m 2.259211e-02
l2b 2b_m 2b_s 1.363403e-12
r2bs 2b_s n3 2.827605e-01
l2bs 2b_s n3 5.191732e-14
c2 c2 g 4.502394e-15
r2g c2 c2_g 2.632525e+04
c2g c2_g g 4.425208e-17
r3a n3 3a_m 2.259211e-02
l3a 3a_m 3a_s 1.363403e-12
r3as 3a_s c3 2.827605e-01
l3as 3a_s c3 5.191732e-14
r3b c3 3b_m 2.259211e-02
l3b 3b_m 3b_s 1.363403e-12
r3bs 3b_s n4 2.827605e-01
l3bs 3b_s n4 5.191732e-14
c3 c3 g 4.502394e-15
r3g c3 c3_g 2.632525e+04
c3g c3_g g 4.425208e-17
r4a n4 4a_m 2.259211e-02
l4a 4a_m 4a_s 1.363403e-12
r4as 4a_s c4 2.827605e-01
l4as 4a_s c4 5.191732e-14
r4b c4 4b_m 2.259211e-02
l4b 4b_m 4b_s 1.363403e-12
r4bs 4b_s n5 2.827605e-01
l4bs 4b_s n5 5.191732e-14
c4 c4 g 4.502394e-15
r4g c4 c4_g 2.632525e+04
c4g c4_g g 4.425208e-17
r5a n5 5a_m 2.259211e-02
l5a 5a_m 5a_s 1.363403e-12
r5as 5a_s c5 2.827605e-01
l5as 5a_s c5 5.191732e-14
r5b c5 5b_m 2.259211e-02
l5b 5b_m 5b_s 1.363403e-12
r5bs 5b_s n6 2.827605e-01
l5bs 5b_s n6 5.191732e-14
c5 c5 g 4.502394e-15
r5g c5 c5_g 2.632525e+04
c5g c5_g g 4.425208e-17
r6a n6 6a_m 2.259211e-02
l6a 6a_m 6a_s 1.363403e-12
r6as 6a_s c6 2.827605e-01
l6as 6a_s c6 5.191732e-14
r6b c6 6b_m 2.259211e-02
l6b 6b_m 6b_s 1.363403e-12
r6bs 6b_s n7 2.827605e-01
l6bs 6b_s n7 5.191732e-14
c6 c6 g 4.502394e-15
r6g c6 c6_g 2.632525e+04
c6g c6_g g 4.425208e-17
r7a n7 7a_m 2.259211e-02
l7a 7a_m 7a_s 1.363403e-12
r7as 7a_s c7 2.827605e-01
l7as 7a_s c7 5.191732e-14
r7b c7 7b_m 2.259211e-02
l7b 7b_m 7b_s 1.363403e-12
r7bs 7b_s n8 2.827605e-01
l7bs 7b_s n8 5.191732e-14
c7 c7 g 4.502394e-15
r7g c7 c7_g 2.632525e+04
c7g c7_g g 4.425208e-17
r8a n8 8a_m 2.259211e-02
l8a 8a_m 8a_s 1.363403e-12
r8as 8a_s c8 2.827605e-01
l8as 8a_s c8 5.191732e-14
r8b c8 8b_m 2.259211e-02
l8b 8b_m 8b_s 1.363403e-12
r8bs 8b_s n9 2.827605e-01
l8bs 8b_s n9 5.191732e-14
c8 c8 g 4.502394e-15
r8g c8 c8_g 2.632525e+04
c8g c8_g g 4.425208e-17
r9a n9 9a_m 2.259211e-02
l9a 9a_m 9a_s 1.363403e-12
r9as 9a_s c9 2.827605e-01
l9as 9a_s c9 5.191732e-14
r9b c9 9b_m 2.259211e-02
l9b 9b_m 9b_s 1.363403e-12
r9bs 9b_s b 2.827605e-01
l9bs 9b_s b 5.191732e-14
c9 c9 g 4.502394e-15
r9g c9 c9_g 2.632525e+04
c9g c9_g g 4.425208e-17
.ends

.subckt wamp2_output_stub a b g
* 49.531 um x 180.348 um, 10 sections; R, L, G and C fitted within 2.78, 0.08, 5.63, 0.13 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 2.298846e-02
l0a 0a_m 0a_s 1.387323e-12
r0as 0a_s c0 2.877212e-01
l0as 0a_s c0 5.282815e-14
r0b c0 0b_m 2.298846e-02
l0b 0b_m 0b_s 1.387323e-12
r0bs 0b_s n1 2.877212e-01
l0bs 0b_s n1 5.282815e-14
c0 c0 g 4.581383e-15
r0g c0 c0_g 2.587137e+04
c0g c0_g g 4.502844e-17
r1a n1 1a_m 2.298846e-02
l1a 1a_m 1a_s 1.387323e-12
r1as 1a_s c1 2.877212e-01
l1as 1a_s c1 5.282815e-14
r1b c1 1b_m 2.298846e-02
l1b 1b_m 1b_s 1.387323e-12
r1bs 1b_s n2 2.877212e-01
l1bs 1b_s n2 5.282815e-14
c1 c1 g 4.581383e-15
r1g c1 c1_g 2.587137e+04
c1g c1_g g 4.502844e-17
r2a n2 2a_m 2.298846e-02
l2a 2a_m 2a_s 1.387323e-12
r2as 2a_s c2 2.877212e-01
l2as 2a_s c2 5.282815e-14
r2b c2 2b_m 2.298846e-02
l2b 2b_m 2b_s 1.387323e-12
r2bs 2b_s n3 2.877212e-01
l2bs 2b_s n3 5.282815e-14
c2 c2 g 4.581383e-15
r2g c2 c2_g 2.587137e+04
c2g c2_g g 4.502844e-17
r3a n3 3a_m 2.298846e-02
l3a 3a_m 3a_s 1.387323e-12
r3as 3a_s c3 2.877212e-01
l3as 3a_s c3 5.282815e-14
r3b c3 3b_m 2.298846e-02
l3b 3b_m 3b_s 1.387323e-12
r3bs 3b_s n4 2.877212e-01
l3bs 3b_s n4 5.282815e-14
c3 c3 g 4.581383e-15
r3g c3 c3_g 2.587137e+04
c3g c3_g g 4.502844e-17
r4a n4 4a_m 2.298846e-02
l4a 4a_m 4a_s 1.387323e-12
r4as 4a_s c4 2.877212e-01
l4as 4a_s c4 5.282815e-14
r4b c4 4b_m 2.298846e-02
l4b 4b_m 4b_s 1.387323e-12
r4bs 4b_s n5 2.877212e-01
l4bs 4b_s n5 5.282815e-14
c4 c4 g 4.581383e-15
r4g c4 c4_g 2.587137e+04
c4g c4_g g 4.502844e-17
r5a n5 5a_m 2.298846e-02
l5a 5a_m 5a_s 1.387323e-12
r5as 5a_s c5 2.877212e-01
l5as 5a_s c5 5.282815e-14
r5b c5 5b_m 2.298846e-02
l5b 5b_m 5b_s 1.387323e-12
r5bs 5b_s n6 2.877212e-01
l5bs 5b_s n6 5.282815e-14
c5 c5 g 4.581383e-15
r5g c5 c5_g 2.587137e+04
c5g c5_g g 4.502844e-17
r6a n6 6a_m 2.298846e-02
l6a 6a_m 6a_s 1.387323e-12
r6as 6a_s c6 2.877212e-01
l6as 6a_s c6 5.282815e-14
r6b c6 6b_m 2.298846e-02
l6b 6b_m 6b_s 1.387323e-12
r6bs 6b_s n7 2.877212e-01
l6bs 6b_s n7 5.282815e-14
c6 c6 g 4.581383e-15
r6g c6 c6_g 2.587137e+04
c6g c6_g g 4.502844e-17
r7a n7 7a_m 2.298846e-02
l7a 7a_m 7a_s 1.387323e-12
r7as 7a_s c7 2.877212e-01
l7as 7a_s c7 5.282815e-14
r7b c7 7b_m 2.298846e-02
l7b 7b_m 7b_s 1.387323e-12
r7bs 7b_s n8 2.877212e-01
l7bs 7b_s n8 5.282815e-14
c7 c7 g 4.581383e-15
r7g c7 c7_g 2.587137e+04
c7g c7_g g 4.502844e-17
r8a n8 8a_m 2.298846e-02
l8a 8a_m 8a_s 1.387323e-12
r8as 8a_s c8 2.877212e-01
l8as 8a_s c8 5.282815e-14
r8b c8 8b_m 2.298846e-02
l8b 8b_m 8b_s 1.387323e-12
r8bs 8b_s n9 2.877212e-01
l8bs 8b_s n9 5.282815e-14
c8 c8 g 4.581383e-15
r8g c8 c8_g 2.587137e+04
c8g c8_g g 4.502844e-17
r9a n9 9a_m 2.298846e-02
l9a 9a_m 9a_s 1.387323e-12
r9as 9a_s c9 2.877212e-01
l9as 9a_s c9 5.282815e-14
r9b c9 9b_m 2.298846e-02
l9b 9b_m 9b_s 1.387323e-12
r9bs 9b_s b 2.877212e-01
l9bs 9b_s b 5.282815e-14
c9 c9 g 4.581383e-15
r9g c9 c9_g 2.587137e+04
c9g c9_g g 4.502844e-17
.ends

.subckt wamp2 tap out vcc sense gnd
xinput_stub tap input_end gnd wamp2_input_stub
xinput_bypass input_end gnd cap_cmim w=32.61u l=32.61u
xinput_mim tap base cap_cmim w=7.95u l=7.95u
xq1 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq2 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq4 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq5 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq6 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xoutput_stub collector sense gnd wamp2_output_stub
xoutput_damping1 sense output_bypass gnd rppd w=10u l=0.5u b=0
xoutput_damping2 sense output_bypass gnd rppd w=10u l=0.5u b=0
xoutput_damping3 sense output_bypass gnd rppd w=10u l=0.5u b=0
xoutput_damping4 sense output_bypass gnd rppd w=10u l=0.5u b=0
xoutput_bypass output_bypass gnd cap_cmim w=32.61u l=32.61u
xoutput_mim collector out cap_cmim w=12.6u l=12.6u
xoutput_shunt1 out gnd gnd rppd w=1u l=7.51u b=0
xsense1 vcc sense gnd rppd w=9.35u l=1u b=0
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
.ends

.subckt wamp3_input_stub a b g
* 49.531 um x 177.239 um, 10 sections; R, L, G and C fitted within 2.78, 0.08, 5.63, 0.13 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 2.259211e-02
l0a 0a_m 0a_s 1.363403e-12
r0as 0a_s c0 2.827605e-01
l0as 0a_s c0 5.191732e-14
r0b c0 0b_m 2.259211e-02
l0b 0b_m 0b_s 1.363403e-12
r0bs 0b_s n1 2.827605e-01
l0bs 0b_s n1 5.191732e-14
c0 c0 g 4.502394e-15
r0g c0 c0_g 2.632525e+04
c0g c0_g g 4.425208e-17
r1a n1 1a_m 2.259211e-02
l1a 1a_m 1a_s 1.363403e-12
r1as 1a_s c1 2.827605e-01
l1as 1a_s c1 5.191732e-14
r1b c1 1b_m 2.259211e-02
l1b 1b_m 1b_s 1.363403e-12
r1bs 1b_s n2 2.827605e-01
l1bs 1b_s n2 5.191732e-14
c1 c1 g 4.502394e-15
r1g c1 c1_g 2.632525e+04
c1g c1_g g 4.425208e-17
r2a n2 2a_m 2.259211e-02
l2a 2a_m 2a_s 1.363403e-12
r2as 2a_s c2 2.827605e-01
l2as 2a_s c2 5.191732e-14
r2b c2 2b_m 2.259211e-02
l2b 2b_m 2b_s 1.363403e-12
r2bs 2b_s n3 2.827605e-01
l2bs 2b_s n3 5.191732e-14
c2 c2 g 4.502394e-15
r2g c2 c2_g 2.632525e+04
c2g c2_g g 4.425208e-17
r3a n3 3a_m 2.259211e-02
l3a 3a_m 3a_s 1.363403e-12
r3as 3a_s c3 2.827605e-01
l3as 3a_s c3 5.191732e-14
r3b c3 3b_m 2.259211e-02
l3b 3b_m 3b_s 1.363403e-12
r3bs 3b_s n4 2.827605e-01
l3bs 3b_s n4 5.191732e-14
c3 c3 g 4.502394e-15
r3g c3 c3_g 2.632525e+04
c3g c3_g g 4.425208e-17
r4a n4 4a_m 2.259211e-02
l4a 4a_m 4a_s 1.363403e-12
r4as 4a_s c4 2.827605e-01
l4as 4a_s c4 5.191732e-14
r4b c4 4b_m 2.259211e-02
l4b 4b_m 4b_s 1.363403e-12
r4bs 4b_s n5 2.827605e-01
l4bs 4b_s n5 5.191732e-14
c4 c4 g 4.502394e-15
r4g c4 c4_g 2.632525e+04
c4g c4_g g 4.425208e-17
r5a n5 5a_m 2.259211e-02
l5a 5a_m 5a_s 1.363403e-12
r5as 5a_s c5 2.827605e-01
l5as 5a_s c5 5.191732e-14
r5b c5 5b_m 2.259211e-02
l5b 5b_m 5b_s 1.363403e-12
r5bs 5b_s n6 2.827605e-01
l5bs 5b_s n6 5.191732e-14
c5 c5 g 4.502394e-15
r5g c5 c5_g 2.632525e+04
c5g c5_g g 4.425208e-17
r6a n6 6a_m 2.259211e-02
l6a 6a_m 6a_s 1.363403e-12
r6as 6a_s c6 2.827605e-01
l6as 6a_s c6 5.191732e-14
r6b c6 6b_m 2.259211e-02
l6b 6b_m 6b_s 1.363403e-12
r6bs 6b_s n7 2.827605e-01
l6bs 6b_s n7 5.191732e-14
c6 c6 g 4.502394e-15
r6g c6 c6_g 2.632525e+04
c6g c6_g g 4.425208e-17
r7a n7 7a_m 2.259211e-02
l7a 7a_m 7a_s 1.363403e-12
r7as 7a_s c7 2.827605e-01
l7as 7a_s c7 5.191732e-14
r7b c7 7b_m 2.259211e-02
l7b 7b_m 7b_s 1.363403e-12
r7bs 7b_s n8 2.827605e-01
l7bs 7b_s n8 5.191732e-14
c7 c7 g 4.502394e-15
r7g c7 c7_g 2.632525e+04
c7g c7_g g 4.425208e-17
r8a n8 8a_m 2.259211e-02
l8a 8a_m 8a_s 1.363403e-12
r8as 8a_s c8 2.827605e-01
l8as 8a_s c8 5.191732e-14
r8b c8 8b_m 2.259211e-02
l8b 8b_m 8b_s 1.363403e-12
r8bs 8b_s n9 2.827605e-01
l8bs 8b_s n9 5.191732e-14
c8 c8 g 4.502394e-15
r8g c8 c8_g 2.632525e+04
c8g c8_g g 4.425208e-17
r9a n9 9a_m 2.259211e-02
l9a 9a_m 9a_s 1.363403e-12
r9as 9a_s c9 2.827605e-01
l9as 9a_s c9 5.191732e-14
r9b c9 9b_m 2.259211e-02
l9b 9b_m 9b_s 1.363403e-12
r9bs 9b_s b 2.827605e-01
l9bs 9b_s b 5.191732e-14
c9 c9 g 4.502394e-15
r9g c9 c9_g 2.632525e+04
c9g c9_g g 4.425208e-17
.ends

.subckt wamp3_output_stub a b g
* 49.531 um x 180.348 um, 10 sections; R, L, G and C fitted within 2.78, 0.08, 5.63, 0.13 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 2.298846e-02
l0a 0a_m 0a_s 1.387323e-12
r0as 0a_s c0 2.877212e-01
l0as 0a_s c0 5.282815e-14
r0b c0 0b_m 2.298846e-02
l0b 0b_m 0b_s 1.387323e-12
r0bs 0b_s n1 2.877212e-01
l0bs 0b_s n1 5.282815e-14
c0 c0 g 4.581383e-15
r0g c0 c0_g 2.587137e+04
c0g c0_g g 4.502844e-17
r1a n1 1a_m 2.298846e-02
l1a 1a_m 1a_s 1.387323e-12
r1as 1a_s c1 2.877212e-01
l1as 1a_s c1 5.282815e-14
r1b c1 1b_m 2.298846e-02
l1b 1b_m 1b_s 1.387323e-12
r1bs 1b_s n2 2.877212e-01
l1bs 1b_s n2 5.282815e-14
c1 c1 g 4.581383e-15
r1g c1 c1_g 2.587137e+04
c1g c1_g g 4.502844e-17
r2a n2 2a_m 2.298846e-02
l2a 2a_m 2a_s 1.387323e-12
r2as 2a_s c2 2.877212e-01
l2as 2a_s c2 5.282815e-14
r2b c2 2b_m 2.298846e-02
l2b 2b_m 2b_s 1.387323e-12
r2bs 2b_s n3 2.877212e-01
l2bs 2b_s n3 5.282815e-14
c2 c2 g 4.581383e-15
r2g c2 c2_g 2.587137e+04
c2g c2_g g 4.502844e-17
r3a n3 3a_m 2.298846e-02
l3a 3a_m 3a_s 1.387323e-12
r3as 3a_s c3 2.877212e-01
l3as 3a_s c3 5.282815e-14
r3b c3 3b_m 2.298846e-02
l3b 3b_m 3b_s 1.387323e-12
r3bs 3b_s n4 2.877212e-01
l3bs 3b_s n4 5.282815e-14
c3 c3 g 4.581383e-15
r3g c3 c3_g 2.587137e+04
c3g c3_g g 4.502844e-17
r4a n4 4a_m 2.298846e-02
l4a 4a_m 4a_s 1.387323e-12
r4as 4a_s c4 2.877212e-01
l4as 4a_s c4 5.282815e-14
r4b c4 4b_m 2.298846e-02
l4b 4b_m 4b_s 1.387323e-12
r4bs 4b_s n5 2.877212e-01
l4bs 4b_s n5 5.282815e-14
c4 c4 g 4.581383e-15
r4g c4 c4_g 2.587137e+04
c4g c4_g g 4.502844e-17
r5a n5 5a_m 2.298846e-02
l5a 5a_m 5a_s 1.387323e-12
r5as 5a_s c5 2.877212e-01
l5as 5a_s c5 5.282815e-14
r5b c5 5b_m 2.298846e-02
l5b 5b_m 5b_s 1.387323e-12
r5bs 5b_s n6 2.877212e-01
l5bs 5b_s n6 5.282815e-14
c5 c5 g 4.581383e-15
r5g c5 c5_g 2.587137e+04
c5g c5_g g 4.502844e-17
r6a n6 6a_m 2.298846e-02
l6a 6a_m 6a_s 1.387323e-12
r6as 6a_s c6 2.877212e-01
l6as 6a_s c6 5.282815e-14
r6b c6 6b_m 2.298846e-02
l6b 6b_m 6b_s 1.387323e-12
r6bs 6b_s n7 2.877212e-01
l6bs 6b_s n7 5.282815e-14
c6 c6 g 4.581383e-15
r6g c6 c6_g 2.587137e+04
c6g c6_g g 4.502844e-17
r7a n7 7a_m 2.298846e-02
l7a 7a_m 7a_s 1.387323e-12
r7as 7a_s c7 2.877212e-01
l7as 7a_s c7 5.282815e-14
r7b c7 7b_m 2.298846e-02
l7b 7b_m 7b_s 1.387323e-12
r7bs 7b_s n8 2.877212e-01
l7bs 7b_s n8 5.282815e-14
c7 c7 g 4.581383e-15
r7g c7 c7_g 2.587137e+04
c7g c7_g g 4.502844e-17
r8a n8 8a_m 2.298846e-02
l8a 8a_m 8a_s 1.387323e-12
r8as 8a_s c8 2.877212e-01
l8as 8a_s c8 5.282815e-14
r8b c8 8b_m 2.298846e-02
l8b 8b_m 8b_s 1.387323e-12
r8bs 8b_s n9 2.877212e-01
l8bs 8b_s n9 5.282815e-14
c8 c8 g 4.581383e-15
r8g c8 c8_g 2.587137e+04
c8g c8_g g 4.502844e-17
r9a n9 9a_m 2.298846e-02
l9a 9a_m 9a_s 1.387323e-12
r9as 9a_s c9 2.877212e-01
l9as 9a_s c9 5.282815e-14
r9b c9 9b_m 2.298846e-02
l9b 9b_m 9b_s 1.387323e-12
r9bs 9b_s b 2.877212e-01
l9bs 9b_s b 5.282815e-14
c9 c9 g 4.581383e-15
r9g c9 c9_g 2.587137e+04
c9g c9_g g 4.502844e-17
.ends

.subckt wamp3 tap out vcc sense gnd
xinput_stub tap input_end gnd wamp3_input_stub
xinput_bypass input_end gnd cap_cmim w=32.61u l=32.61u
xinput_mim tap base cap_cmim w=7.95u l=7.95u
xq1 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq2 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq3 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq4 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq5 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq6 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xoutput_stub collector sense gnd wamp3_output_stub
xoutput_damping1 sense output_bypass gnd rppd w=10u l=0.5u b=0
xoutput_damping2 sense output_bypass gnd rppd w=10u l=0.5u b=0
xoutput_damping3 sense output_bypass gnd rppd w=10u l=0.5u b=0
xoutput_damping4 sense output_bypass gnd rppd w=10u l=0.5u b=0
xoutput_bypass output_bypass gnd cap_cmim w=32.61u l=32.61u
xoutput_mim collector out cap_cmim w=12.6u l=12.6u
xoutput_shunt1 out gnd gnd rppd w=1u l=7.51u b=0
xsense1 vcc sense gnd rppd w=6.95u l=1u b=0
xsense2 vcc sense gnd rppd w=6.95u l=1u b=0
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
.ends

.subckt wamp4_input_stub a b g
* 5.189 um x 183.561 um, 10 sections; R, L, G and C fitted within 0.89, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 6.909468e-02
l0a 0a_m 0a_s 4.173150e-12
r0as 0a_s c0 1.219714e-01
l0as 0a_s c0 1.146913e-13
r0b c0 0b_m 6.909468e-02
l0b 0b_m 0b_s 4.173150e-12
r0bs 0b_s n1 1.219714e-01
l0bs 0b_s n1 1.146913e-13
c0 c0 g 1.501209e-15
r0g c0 c0_g 8.156779e+04
c0g c0_g g 1.428183e-17
r1a n1 1a_m 6.909468e-02
l1a 1a_m 1a_s 4.173150e-12
r1as 1a_s c1 1.219714e-01
l1as 1a_s c1 1.146913e-13
r1b c1 1b_m 6.909468e-02
l1b 1b_m 1b_s 4.173150e-12
r1bs 1b_s n2 1.219714e-01
l1bs 1b_s n2 1.146913e-13
c1 c1 g 1.501209e-15
r1g c1 c1_g 8.156779e+04
c1g c1_g g 1.428183e-17
r2a n2 2a_m 6.909468e-02
l2a 2a_m 2a_s 4.173150e-12
r2as 2a_s c2 1.219714e-01
l2as 2a_s c2 1.146913e-13
r2b c2 2b_m 6.909468e-02
l2b 2b_m 2b_s 4.173150e-12
r2bs 2b_s n3 1.219714e-01
l2bs 2b_s n3 1.146913e-13
c2 c2 g 1.501209e-15
r2g c2 c2_g 8.156779e+04
c2g c2_g g 1.428183e-17
r3a n3 3a_m 6.909468e-02
l3a 3a_m 3a_s 4.173150e-12
r3as 3a_s c3 1.219714e-01
l3as 3a_s c3 1.146913e-13
r3b c3 3b_m 6.909468e-02
l3b 3b_m 3b_s 4.173150e-12
r3bs 3b_s n4 1.219714e-01
l3bs 3b_s n4 1.146913e-13
c3 c3 g 1.501209e-15
r3g c3 c3_g 8.156779e+04
c3g c3_g g 1.428183e-17
r4a n4 4a_m 6.909468e-02
l4a 4a_m 4a_s 4.173150e-12
r4as 4a_s c4 1.219714e-01
l4as 4a_s c4 1.146913e-13
r4b c4 4b_m 6.909468e-02
l4b 4b_m 4b_s 4.173150e-12
r4bs 4b_s n5 1.219714e-01
l4bs 4b_s n5 1.146913e-13
c4 c4 g 1.501209e-15
r4g c4 c4_g 8.156779e+04
c4g c4_g g 1.428183e-17
r5a n5 5a_m 6.909468e-02
l5a 5a_m 5a_s 4.173150e-12
r5as 5a_s c5 1.219714e-01
l5as 5a_s c5 1.146913e-13
r5b c5 5b_m 6.909468e-02
l5b 5b_m 5b_s 4.173150e-12
r5bs 5b_s n6 1.219714e-01
l5bs 5b_s n6 1.146913e-13
c5 c5 g 1.501209e-15
r5g c5 c5_g 8.156779e+04
c5g c5_g g 1.428183e-17
r6a n6 6a_m 6.909468e-02
l6a 6a_m 6a_s 4.173150e-12
r6as 6a_s c6 1.219714e-01
l6as 6a_s c6 1.146913e-13
r6b c6 6b_m 6.909468e-02
l6b 6b_m 6b_s 4.173150e-12
r6bs 6b_s n7 1.219714e-01
l6bs 6b_s n7 1.146913e-13
c6 c6 g 1.501209e-15
r6g c6 c6_g 8.156779e+04
c6g c6_g g 1.428183e-17
r7a n7 7a_m 6.909468e-02
l7a 7a_m 7a_s 4.173150e-12
r7as 7a_s c7 1.219714e-01
l7as 7a_s c7 1.146913e-13
r7b c7 7b_m 6.909468e-02
l7b 7b_m 7b_s 4.173150e-12
r7bs 7b_s n8 1.219714e-01
l7bs 7b_s n8 1.146913e-13
c7 c7 g 1.501209e-15
r7g c7 c7_g 8.156779e+04
c7g c7_g g 1.428183e-17
r8a n8 8a_m 6.909468e-02
l8a 8a_m 8a_s 4.173150e-12
r8as 8a_s c8 1.219714e-01
l8as 8a_s c8 1.146913e-13
r8b c8 8b_m 6.909468e-02
l8b 8b_m 8b_s 4.173150e-12
r8bs 8b_s n9 1.219714e-01
l8bs 8b_s n9 1.146913e-13
c8 c8 g 1.501209e-15
r8g c8 c8_g 8.156779e+04
c8g c8_g g 1.428183e-17
r9a n9 9a_m 6.909468e-02
l9a 9a_m 9a_s 4.173150e-12
r9as 9a_s c9 1.219714e-01
l9as 9a_s c9 1.146913e-13
r9b c9 9b_m 6.909468e-02
l9b 9b_m 9b_s 4.173150e-12
r9bs 9b_s b 1.219714e-01
l9bs 9b_s b 1.146913e-13
c9 c9 g 1.501209e-15
r9g c9 c9_g 8.156779e+04
c9g c9_g g 1.428183e-17
.ends

.subckt wamp4_output_stub a b g
* 5.189 um x 186.782 um, 10 sections; R, L, G and C fitted within 0.89, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 7.030686e-02
l0a 0a_m 0a_s 4.246363e-12
r0as 0a_s c0 1.241113e-01
l0as 0a_s c0 1.167035e-13
r0b c0 0b_m 7.030686e-02
l0b 0b_m 0b_s 4.246363e-12
r0bs 0b_s n1 1.241113e-01
l0bs 0b_s n1 1.167035e-13
c0 c0 g 1.527546e-15
r0g c0 c0_g 8.016145e+04
c0g c0_g g 1.453239e-17
r1a n1 1a_m 7.030686e-02
l1a 1a_m 1a_s 4.246363e-12
r1as 1a_s c1 1.241113e-01
l1as 1a_s c1 1.167035e-13
r1b c1 1b_m 7.030686e-02
l1b 1b_m 1b_s 4.246363e-12
r1bs 1b_s n2 1.241113e-01
l1bs 1b_s n2 1.167035e-13
c1 c1 g 1.527546e-15
r1g c1 c1_g 8.016145e+04
c1g c1_g g 1.453239e-17
r2a n2 2a_m 7.030686e-02
l2a 2a_m 2a_s 4.246363e-12
r2as 2a_s c2 1.241113e-01
l2as 2a_s c2 1.167035e-13
r2b c2 2b_m 7.030686e-02
l2b 2b_m 2b_s 4.246363e-12
r2bs 2b_s n3 1.241113e-01
l2bs 2b_s n3 1.167035e-13
c2 c2 g 1.527546e-15
r2g c2 c2_g 8.016145e+04
c2g c2_g g 1.453239e-17
r3a n3 3a_m 7.030686e-02
l3a 3a_m 3a_s 4.246363e-12
r3as 3a_s c3 1.241113e-01
l3as 3a_s c3 1.167035e-13
r3b c3 3b_m 7.030686e-02
l3b 3b_m 3b_s 4.246363e-12
r3bs 3b_s n4 1.241113e-01
l3bs 3b_s n4 1.167035e-13
c3 c3 g 1.527546e-15
r3g c3 c3_g 8.016145e+04
c3g c3_g g 1.453239e-17
r4a n4 4a_m 7.030686e-02
l4a 4a_m 4a_s 4.246363e-12
r4as 4a_s c4 1.241113e-01
l4as 4a_s c4 1.167035e-13
r4b c4 4b_m 7.030686e-02
l4b 4b_m 4b_s 4.246363e-12
r4bs 4b_s n5 1.241113e-01
l4bs 4b_s n5 1.167035e-13
c4 c4 g 1.527546e-15
r4g c4 c4_g 8.016145e+04
c4g c4_g g 1.453239e-17
r5a n5 5a_m 7.030686e-02
l5a 5a_m 5a_s 4.246363e-12
r5as 5a_s c5 1.241113e-01
l5as 5a_s c5 1.167035e-13
r5b c5 5b_m 7.030686e-02
l5b 5b_m 5b_s 4.246363e-12
r5bs 5b_s n6 1.241113e-01
l5bs 5b_s n6 1.167035e-13
c5 c5 g 1.527546e-15
r5g c5 c5_g 8.016145e+04
c5g c5_g g 1.453239e-17
r6a n6 6a_m 7.030686e-02
l6a 6a_m 6a_s 4.246363e-12
r6as 6a_s c6 1.241113e-01
l6as 6a_s c6 1.167035e-13
r6b c6 6b_m 7.030686e-02
l6b 6b_m 6b_s 4.246363e-12
r6bs 6b_s n7 1.241113e-01
l6bs 6b_s n7 1.167035e-13
c6 c6 g 1.527546e-15
r6g c6 c6_g 8.016145e+04
c6g c6_g g 1.453239e-17
r7a n7 7a_m 7.030686e-02
l7a 7a_m 7a_s 4.246363e-12
r7as 7a_s c7 1.241113e-01
l7as 7a_s c7 1.167035e-13
r7b c7 7b_m 7.030686e-02
l7b 7b_m 7b_s 4.246363e-12
r7bs 7b_s n8 1.241113e-01
l7bs 7b_s n8 1.167035e-13
c7 c7 g 1.527546e-15
r7g c7 c7_g 8.016145e+04
c7g c7_g g 1.453239e-17
r8a n8 8a_m 7.030686e-02
l8a 8a_m 8a_s 4.246363e-12
r8as 8a_s c8 1.241113e-01
l8as 8a_s c8 1.167035e-13
r8b c8 8b_m 7.030686e-02
l8b 8b_m 8b_s 4.246363e-12
r8bs 8b_s n9 1.241113e-01
l8bs 8b_s n9 1.167035e-13
c8 c8 g 1.527546e-15
r8g c8 c8_g 8.016145e+04
c8g c8_g g 1.453239e-17
r9a n9 9a_m 7.030686e-02
l9a 9a_m 9a_s 4.246363e-12
r9as 9a_s c9 1.241113e-01
l9as 9a_s c9 1.167035e-13
r9b c9 9b_m 7.030686e-02
l9b 9b_m 9b_s 4.246363e-12
r9bs 9b_s b 1.241113e-01
l9bs 9b_s b 1.167035e-13
c9 c9 g 1.527546e-15
r9g c9 c9_g 8.016145e+04
c9g c9_g g 1.453239e-17
.ends

.subckt wamp4 tap out vcc sense gnd
xinput_stub tap input_end gnd wamp4_input_stub
xinput_bypass input_end gnd cap_cmim w=18.8u l=18.8u
xinput_mim tap base cap_cmim w=4.57u l=4.57u
xq1 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq2 collector base gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xoutput_stub collector sense gnd wamp4_output_stub
xoutput_damping1 sense output_bypass gnd rppd w=7.32u l=1u b=0
xoutput_damping2 sense output_bypass gnd rppd w=7.32u l=1u b=0
xoutput_damping3 sense output_bypass gnd rppd w=7.32u l=1u b=0
xoutput_bypass output_bypass gnd cap_cmim w=18.8u l=18.8u
xoutput_mim collector out cap_cmim w=7.25u l=7.25u
xoutput_shunt1 out gnd gnd rppd w=1u l=7.51u b=0
xsense1 vcc sense gnd rppd w=3.75u l=1u b=0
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
.ends

.subckt wamp tap1 tap2 tap3 tap4 out1 out2 out3 out4 vcc1 vcc2 vcc3 vcc4 sense1 sense2 sense3 sense4 gnd
xwamp1 tap1 out1 vcc1 sense1 gnd wamp1
xwamp2 tap2 out2 vcc2 sense2 gnd wamp2
xwamp3 tap3 out3 vcc3 sense3 gnd wamp3
xwamp4 tap4 out4 vcc4 sense4 gnd wamp4
.ends
