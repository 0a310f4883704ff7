* out_amp
* written by runtap.cells.netlist from runtap.design; edit those, not this file
.subckt out_amp_base1 a b g
* 11.632 um x 102.500 um, 6 sections; R, L, G and C fitted within 0.82, 0.08, 5.65, 0.16 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 4.684711e-02
l0a 0a_m 0a_s 2.962558e-12
r0as 0a_s c0 8.455964e-02
l0as 0a_s c0 6.371416e-14
r0b c0 0b_m 4.684711e-02
l0b 0b_m 0b_s 2.962558e-12
r0bs 0b_s n1 8.455964e-02
l0bs 0b_s n1 6.371416e-14
c0 c0 g 1.842193e-15
r0g c0 c0_g 6.621002e+04
c0g c0_g g 1.759470e-17
r1a n1 1a_m 4.684711e-02
l1a 1a_m 1a_s 2.962558e-12
r1as 1a_s c1 8.455964e-02
l1as 1a_s c1 6.371416e-14
r1b c1 1b_m 4.684711e-02
l1b 1b_m 1b_s 2.962558e-12
r1bs 1b_s n2 8.455964e-02
l1bs 1b_s n2 6.371416e-14
c1 c1 g 1.842193e-15
r1g c1 c1_g 6.621002e+04
c1g c1_g g 1.759470e-17
r2a n2 2a_m 4.684711e-02
l2a 2a_m 2a_s 2.962558e-12
r2as 2a_s c2 8.455964e-02
l2as 2a_s c2 6.371416e-14
r2b c2 2b_m 4.684711e-02
l2b 2b_m 2b_s 2.962558e-12
r2bs 2b_s n3 8.455964e-02
l2bs 2b_s n3 6.371416e-14
c2 c2 g 1.842193e-15
r2g c2 c2_g 6.621002e+04
c2g c2_g g 1.759470e-17
r3a n3 3a_m 4.684711e-02
l3a 3a_m 3a_s 2.962558e-12
r3as 3a_s c3 8.455964e-02
l3as 3a_s c3 6.371416e-14
r3b c3 3b_m 4.684711e-02
l3b 3b_m 3b_s 2.962558e-12
r3bs 3b_s n4 8.455964e-02
l3bs 3b_s n4 6.371416e-14
c3 c3 g 1.842193e-15
r3g c3 c3_g 6.621002e+04
c3g c3_g g 1.759470e-17
r4a n4 4a_m 4.684711e-02
l4a 4a_m 4a_s 2.962558e-12
r4as 4a_s c4 8.455964e-02
l4as 4a_s c4 6.371416e-14
r4b c4 4b_m 4.684711e-02
l4b 4b_m 4b_s 2.962558e-12
r4bs 4b_s n5 8.455964e-02
l4bs 4b_s n5 6.371416e-14
c4 c4 g 1.842193e-15
r4g c4 c4_g 6.621002e+04
c4g c4_g g 1.759470e-17
r5a n5 5a_m 4.684711e-02
l5a 5a_m 5a_s 2.962558e-12
r5as 5a_s c5 8.455964e-02
l5as 5a_s c5 6.371416e-14
r5b c5 5b_m 4.684711e-02
l5b 5b_m 5b_s 2.962558e-12
r5bs 5b_s b 8.455964e-02
l5bs 5b_s b 6.371416e-14
c5 c5 g 1.842193e-15
r5g c5 c5_g 6.621002e+04
c5g c5_g g 1.759470e-17
.ends
.subckt out_amp_collector1 a b g
* 11.012 um x 144.500 um, 8 sections; R, L, G and C fitted within 0.75, 0.08, 5.65, 0.16 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 5.068013e-02
l0a 0a_m 0a_s 3.201882e-12
r0as 0a_s c0 9.079425e-02
l0as 0a_s c0 6.983536e-14
r0b c0 0b_m 5.068013e-02
l0b 0b_m 0b_s 3.201882e-12
r0bs 0b_s n1 9.079425e-02
l0bs 0b_s n1 6.983536e-14
c0 c0 g 1.903271e-15
r0g c0 c0_g 6.412392e+04
c0g c0_g g 1.816709e-17
r1a n1 1a_m 5.068013e-02
l1a 1a_m 1a_s 3.201882e-12
r1as 1a_s c1 9.079425e-02
l1as 1a_s c1 6.983536e-14
r1b c1 1b_m 5.068013e-02
l1b 1b_m 1b_s 3.201882e-12
r1bs 1b_s n2 9.079425e-02
l1bs 1b_s n2 6.983536e-14
c1 c1 g 1.903271e-15
r1g c1 c1_g 6.412392e+04
c1g c1_g g 1.816709e-17
r2a n2 2a_m 5.068013e-02
l2a 2a_m 2a_s 3.201882e-12
r2as 2a_s c2 9.079425e-02
l2as 2a_s c2 6.983536e-14
r2b c2 2b_m 5.068013e-02
l2b 2b_m 2b_s 3.201882e-12
r2bs 2b_s n3 9.079425e-02
l2bs 2b_s n3 6.983536e-14
c2 c2 g 1.903271e-15
r2g c2 c2_g 6.412392e+04
c2g c2_g g 1.816709e-17
r3a n3 3a_m 5.068013e-02
l3a 3a_m 3a_s 3.201882e-12
r3as 3a_s c3 9.079425e-02
l3as 3a_s c3 6.983536e-14
r3b c3 3b_m 5.068013e-02
l3b 3b_m 3b_s 3.201882e-12
r3bs 3b_s n4 9.079425e-02
l3bs 3b_s n4 6.983536e-14
c3 c3 g 1.903271e-15
r3g c3 c3_g 6.412392e+04
c3g c3_g g 1.816709e-17
r4a n4 4a_m 5.068013e-02
l4a 4a_m 4a_s 3.201882e-12
r4as 4a_s c4 9.079425e-02
l4as 4a_s c4 6.983536e-14
r4b c4 4b_m 5.068013e-02
l4b 4b_m 4b_s 3.201882e-12
r4bs 4b_s n5 9.079425e-02
l4bs 4b_s n5 6.983536e-14
c4 c4 g 1.903271e-15
r4g c4 c4_g 6.412392e+04
c4g c4_g g 1.816709e-17
r5a n5 5a_m 5.068013e-02
l5a 5a_m 5a_s 3.201882e-12
r5as 5a_s c5 9.079425e-02
l5as 5a_s c5 6.983536e-14
r5b c5 5b_m 5.068013e-02
l5b 5b_m 5b_s 3.201882e-12
r5bs 5b_s n6 9.079425e-02
l5bs 5b_s n6 6.983536e-14
c5 c5 g 1.903271e-15
r5g c5 c5_g 6.412392e+04
c5g c5_g g 1.816709e-17
r6a n6 6a_m 5.068013e-02
l6a 6a_m 6a_s 3.201882e-12
r6as 6a_s c6 9.079425e-02
l6as 6a_s c6 6.983536e-14
r6b c6 6b_m 5.068013e-02
l6b 6b_m 6b_s 3.201882e-12
r6bs 6b_s n7 9.079425e-02
l6bs 6b_s n7 6.983536e-14
c6 c6 g 1.903271e-15
r6g c6 c6_g 6.412392e+04
c6g c6_g g 1.816709e-17
r7a n7 7a_m 5.068013e-02
l7a 7a_m 7a_s 3.201882e-12
r7as 7a_s c7 9.079425e-02
l7as 7a_s c7 6.983536e-14
r7b c7 7b_m 5.068013e-02
l7b 7b_m 7b_s 3.201882e-12
r7bs 7b_s b 9.079425e-02
l7bs 7b_s b 6.983536e-14
c7 c7 g 1.903271e-15
r7g c7 c7_g 6.412392e+04
c7g c7_g g 1.816709e-17
.ends
.subckt out_amp_base2 a b g
* 3.840 um x 278.500 um, 14 sections; R, L, G and C fitted within 1.05, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 8.379288e-02
l0a 0a_m 0a_s 4.879607e-12
r0as 0a_s c0 1.500575e-01
l0as 0a_s c0 1.483438e-13
r0b c0 0b_m 8.379288e-02
l0b 0b_m 0b_s 4.879607e-12
r0bs 0b_s n1 1.500575e-01
l0bs 0b_s n1 1.483438e-13
c0 c0 g 1.513985e-15
r0g c0 c0_g 8.078239e+04
c0g c0_g g 1.442062e-17
r1a n1 1a_m 8.379288e-02
l1a 1a_m 1a_s 4.879607e-12
r1as 1a_s c1 1.500575e-01
l1as 1a_s c1 1.483438e-13
r1b c1 1b_m 8.379288e-02
l1b 1b_m 1b_s 4.879607e-12
r1bs 1b_s n2 1.500575e-01
l1bs 1b_s n2 1.483438e-13
c1 c1 g 1.513985e-15
r1g c1 c1_g 8.078239e+04
c1g c1_g g 1.442062e-17
r2a n2 2a_m 8.379288e-02
l2a 2a_m 2a_s 4.879607e-12
r2as 2a_s c2 1.500575e-01
l2as 2a_s c2 1.483438e-13
r2b c2 2b_m 8.379288e-02
l2b 2b_m 2b_s 4.879607e-12
r2bs 2b_s n3 1.500575e-01
l2bs 2b_s n3 1.483438e-13
c2 c2 g 1.513985e-15
r2g c2 c2_g 8.078239e+04
c2g c2_g g 1.442062e-17
r3a n3 3a_m 8.379288e-02
l3a 3a_m 3a_s 4.879607e-12
r3as 3a_s c3 1.500575e-01
l3as 3a_s c3 1.483438e-13
r3b c3 3b_m 8.379288e-02
l3b 3b_m 3b_s 4.879607e-12
r3bs 3b_s n4 1.500575e-01
l3bs 3b_s n4 1.483438e-13
c3 c3 g 1.513985e-15
r3g c3 c3_g 8.078239e+04
c3g c3_g g 1.442062e-17
r4a n4 4a_m 8.379288e-02
l4a 4a_m 4a_s 4.879607e-12
r4as 4a_s c4 1.500575e-01
l4as 4a_s c4 1.483438e-13
r4b c4 4b_m 8.379288e-02
l4b 4b_m 4b_s 4.879607e-12
r4bs 4b_s n5 1.500575e-01
l4bs 4b_s n5 1.483438e-13
c4 c4 g 1.513985e-15
r4g c4 c4_g 8.078239e+04
c4g c4_g g 1.442062e-17
r5a n5 5a_m 8.379288e-02
l5a 5a_m 5a_s 4.879607e-12
r5as 5a_s c5 1.500575e-01
l5as 5a_s c5 1.483438e-13
r5b c5 5b_m 8.379288e-02
l5b 5b_m 5b_s 4.879607e-12
r5bs 5b_s n6 1.500575e-01
l5bs 5b_s n6 1.483438e-13
c5 c5 g 1.513985e-15
r5g c5 c5_g 8.078239e+04
c5g c5_g g 1.442062e-17
r6a n6 6a_m 8.379288e-02
l6a 6a_m 6a_s 4.879607e-12
r6as 6a_s c6 1.500575e-01
l6as 6a_s c6 1.483438e-13
r6b c6 6b_m 8.379288e-02
l6b 6b_m 6b_s 4.879607e-12
r6bs 6b_s n7 1.500575e-01
l6bs 6b_s n7 1.483438e-13
c6 c6 g 1.513985e-15
r6g c6 c6_g 8.078239e+04
c6g c6_g g 1.442062e-17
r7a n7 7a_m 8.379288e-02
l7a 7a_m 7a_s 4.879607e-12
r7as 7a_s c7 1.500575e-01
l7as 7a_s c7 1.483438e-13
r7b c7 7b_m 8.379288e-02
l7b 7b_m 7b_s 4.879607e-12
r7bs 7b_s n8 1.500575e-01
l7bs 7b_s n8 1.483438e-13
c7 c7 g 1.513985e-15
r7g c7 c7_g 8.078239e+04
c7g c7_g g 1.442062e-17
r8a n8 8a_m 8.379288e-02
l8a 8a_m 8a_s 4.879607e-12
r8as 8a_s c8 1.500575e-01
l8as 8a_s c8 1.483438e-13
r8b c8 8b_m 8.379288e-02
l8b 8b_m 8b_s 4.879607e-12
r8bs 8b_s n9 1.500575e-01
l8bs 8b_s n9 1.483438e-13
c8 c8 g 1.513985e-15
r8g c8 c8_g 8.078239e+04
c8g c8_g g 1.442062e-17
r9a n9 9a_m 8.379288e-02
l9a 9a_m 9a_s 4.879607e-12
r9as 9a_s c9 1.500575e-01
l9as 9a_s c9 1.483438e-13
r9b c9 9b_m 8.379288e-02
l9b 9b_m 9b_s 4.879607e-12
r9bs 9b_s n10 1.500575e-01
l9bs 9b_s n10 1.483438e-13
c9 c9 g 1.513985e-15
r9g c9 c9_g 8.078239e+04
c9g c9_g g 1.442062e-17
r10a n10 10a_m 8.379288e-02
l10a 10a_m 10a_s 4.879607e-12
r10as 10a_s c10 1.500575e-01
l10as 10a_s c10 1.483438e-13
r10b c10 10b_m 8.379288e-02
l10b 10b_m 10b_s 4.879607e-12
r10bs 10b_s n11 1.500575e-01
l10bs 10b_s n11 1.483438e-13
c10 c10 g 1.513985e-15
r10g c10 c10_g 8.078239e+04
c10g c10_g g 1.442062e-17
r11a n11 11a_m 8.379288e-02
l11a 11a_m 11a_s 4.879607e-12
r11as 11a_s c11 1.500575e-01
l11as 11a_s c11 1.483438e-13
r11b c11 11b_m 8.379288e-02
l11b 11b_m 11b_s 4.879607e-12
r11bs 11b_s n12 1.500575e-01
l11bs 11b_s n12 1.483438e-13
c11 c11 g 1.513985e-15
r11g c11 c11_g 8.078239e+04
c11g c11_g g 1.442062e-17
r12a n12 12a_m 8.379288e-02
l12a 12a_m 12a_s 4.879607e-12
r12as 12a_s c12 1.500575e-01
l12as 12a_s c12 1.483438e-13
r12b c12 12b_m 8.379288e-02
l12b 12b_m 12b_s 4.879607e-12
r12bs 12b_s n13 1.500575e-01
l12bs 12b_s n13 1.483438e-13
c12 c12 g 1.513985e-15
r12g c12 c12_g 8.078239e+04
c12g c12_g g 1.442062e-17
r13a n13 13a_m 8.379288e-02
l13a 13a_m 13a_s 4.879607e-12
r13as 13a_s c13 1.500575e-01
l13as 13a_s c13 1.483438e-13
r13b c13 13b_m 8.379288e-02
l13b 13b_m 13b_s 4.879607e-12
r13bs 13b_s b 1.500575e-01
l13bs 13b_s b 1.483438e-13
c13 c13 g 1.513985e-15
r13g c13 c13_g 8.078239e+04
c13g c13_g g 1.442062e-17
.ends
.subckt out_amp_collector2 a b g
* 4.075 um x 126.000 um, 7 sections; R, L, G and C fitted within 1.02, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 7.415414e-02
l0a 0a_m 0a_s 4.353415e-12
r0as 0a_s c0 1.323848e-01
l0as 0a_s c0 1.297116e-13
r0b c0 0b_m 7.415414e-02
l0b 0b_m 0b_s 4.353415e-12
r0bs 0b_s n1 1.323848e-01
l0bs 0b_s n1 1.297116e-13
c0 c0 g 1.387951e-15
r0g c0 c0_g 8.814752e+04
c0g c0_g g 1.321573e-17
r1a n1 1a_m 7.415414e-02
l1a 1a_m 1a_s 4.353415e-12
r1as 1a_s c1 1.323848e-01
l1as 1a_s c1 1.297116e-13
r1b c1 1b_m 7.415414e-02
l1b 1b_m 1b_s 4.353415e-12
r1bs 1b_s n2 1.323848e-01
l1bs 1b_s n2 1.297116e-13
c1 c1 g 1.387951e-15
r1g c1 c1_g 8.814752e+04
c1g c1_g g 1.321573e-17
r2a n2 2a_m 7.415414e-02
l2a 2a_m 2a_s 4.353415e-12
r2as 2a_s c2 1.323848e-01
l2as 2a_s c2 1.297116e-13
r2b c2 2b_m 7.415414e-02
l2b 2b_m 2b_s 4.353415e-12
r2bs 2b_s n3 1.323848e-01
l2bs 2b_s n3 1.297116e-13
c2 c2 g 1.387951e-15
r2g c2 c2_g 8.814752e+04
c2g c2_g g 1.321573e-17
r3a n3 3a_m 7.415414e-02
l3a 3a_m 3a_s 4.353415e-12
r3as 3a_s c3 1.323848e-01
l3as 3a_s c3 1.297116e-13
r3b c3 3b_m 7.415414e-02
l3b 3b_m 3b_s 4.353415e-12
r3bs 3b_s n4 1.323848e-01
l3bs 3b_s n4 1.297116e-13
c3 c3 g 1.387951e-15
r3g c3 c3_g 8.814752e+04
c3g c3_g g 1.321573e-17
r4a n4 4a_m 7.415414e-02
l4a 4a_m 4a_s 4.353415e-12
r4as 4a_s c4 1.323848e-01
l4as 4a_s c4 1.297116e-13
r4b c4 4b_m 7.415414e-02
l4b 4b_m 4b_s 4.353415e-12
r4bs 4b_s n5 1.323848e-01
l4bs 4b_s n5 1.297116e-13
c4 c4 g 1.387951e-15
r4g c4 c4_g 8.814752e+04
c4g c4_g g 1.321573e-17
r5a n5 5a_m 7.415414e-02
l5a 5a_m 5a_s 4.353415e-12
r5as 5a_s c5 1.323848e-01
l5as 5a_s c5 1.297116e-13
r5b c5 5b_m 7.415414e-02
l5b 5b_m 5b_s 4.353415e-12
r5bs 5b_s n6 1.323848e-01
l5bs 5b_s n6 1.297116e-13
c5 c5 g 1.387951e-15
r5g c5 c5_g 8.814752e+04
c5g c5_g g 1.321573e-17
r6a n6 6a_m 7.415414e-02
l6a 6a_m 6a_s 4.353415e-12
r6as 6a_s c6 1.323848e-01
l6as 6a_s c6 1.297116e-13
r6b c6 6b_m 7.415414e-02
l6b 6b_m 6b_s 4.353415e-12
r6bs 6b_s b 1.323848e-01
l6bs 6b_s b 1.297116e-13
c6 c6 g 1.387951e-15
r6g c6 c6_g 8.814752e+04
c6g c6_g g 1.321573e-17
.ends
.subckt out_amp in out vcc bias1 bias2 gnd
* stage 1
xcseries1 in b1 cap_cmim w=5.58u l=5.58u
xlbase1 b1 f1 gnd out_amp_base1
xcbase1 f1 gnd cap_cmim w=20u l=20u
xrfeed1 r1 f1 gnd rppd w=0.5u l=3.665u b=0
xrbase1_1 b1 u1 gnd rppd w=10u l=0.61u b=0
xrbase1_2 b1 u1 gnd rppd w=10u l=0.61u b=0
xrbase1_3 b1 u1 gnd rppd w=10u l=0.61u b=0
xrbase1_4 b1 u1 gnd rppd w=10u l=0.61u b=0
xq1_1 c1 u1 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq1_2 c1 u1 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xlcollector1 c1 s1 gnd out_amp_collector1
xccollector1 s1 gnd cap_cmim w=20u l=20u
xrsupply1_1 s1 vcc gnd rppd w=8.2u l=1u b=0
xrsupply1_2 s1 vcc gnd rppd w=8.2u l=1u b=0
* stage 2
xcseries2 c1 b2 cap_cmim w=4.51u l=4.51u
xlbase2 b2 f2 gnd out_amp_base2
xcbase2 f2 gnd cap_cmim w=20u l=20u
xrfeed2 r2 f2 gnd rppd w=0.5u l=3.665u b=0
xq2_1 c2 b2 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xq2_2 c2 b2 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
xlcollector2 c2 s2 gnd out_amp_collector2
xccollector2 s2 gnd cap_cmim w=20u l=20u
xrsupply2_1 s2 vcc gnd rppd w=10u l=0.56u b=0
xrsupply2_2 s2 vcc gnd rppd w=10u l=0.56u b=0
xrsupply2_3 s2 vcc gnd rppd w=10u l=0.56u b=0
xrsupply2_4 s2 vcc gnd rppd w=10u l=0.56u b=0
xcout c2 out cap_cmim w=3.1u l=3.1u
xrshunt out gnd gnd rppd w=0.5u l=3.665u b=0
* bias 1
xmdiode1 bias1 bias1 vcc vcc sg13_lv_pmos w=16u l=0.3u ng=2
xmmirror1 r1 bias1 vcc vcc sg13_lv_pmos w=328u l=0.3u ng=41
xrreference1 r1 g1 gnd rppd w=0.5u l=7.6u b=0
xqreference1_1 r1 g1 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
* bias 2
xmdiode2 bias2 bias2 vcc vcc sg13_lv_pmos w=16u l=0.3u ng=2
xmmirror2 r2 bias2 vcc vcc sg13_lv_pmos w=328u l=0.3u ng=41
xrreference2 r2 g2 gnd rppd w=0.5u l=7.6u b=0
xqreference2_1 r2 g2 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
* supply bypass
xcvcc vcc gnd cap_cmim w=30u l=30u
.ends
