* chain_lines
* written by runtap.cells.netlist from runtap.design; edit those, not this file
.subckt chain_transformer a b g
* 25.224 um x 285.198 um, 15 sections; R, L, G and C fitted within 1.97, 0.08, 5.64, 0.15 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 3.621414e-02
l0a 0a_m 0a_s 2.267186e-12
r0as 0a_s c0 9.475640e-02
l0as 0a_s c0 4.576344e-14
r0b c0 0b_m 3.621414e-02
l0b 0b_m 0b_s 2.267186e-12
r0bs 0b_s n1 9.475640e-02
l0bs 0b_s n1 4.576344e-14
c0 c0 g 3.059554e-15
r0g c0 c0_g 3.935389e+04
c0g c0_g g 2.960180e-17
r1a n1 1a_m 3.621414e-02
l1a 1a_m 1a_s 2.267186e-12
r1as 1a_s c1 9.475640e-02
l1as 1a_s c1 4.576344e-14
r1b c1 1b_m 3.621414e-02
l1b 1b_m 1b_s 2.267186e-12
r1bs 1b_s n2 9.475640e-02
l1bs 1b_s n2 4.576344e-14
c1 c1 g 3.059554e-15
r1g c1 c1_g 3.935389e+04
c1g c1_g g 2.960180e-17
r2a n2 2a_m 3.621414e-02
l2a 2a_m 2a_s 2.267186e-12
r2as 2a_s c2 9.475640e-02
l2as 2a_s c2 4.576344e-14
r2b c2 2b_m 3.621414e-02
l2b 2b_m 2b_s 2.267186e-12
r2bs 2b_s n3 9.475640e-02
l2bs 2b_s n3 4.576344e-14
c2 c2 g 3.059554e-15
r2g c2 c2_g 3.935389e+04
c2g c2_g g 2.960180e-17
r3a n3 3a_m 3.621414e-02
l3a 3a_m 3a_s 2.267186e-12
r3as 3a_s c3 9.475640e-02
l3as 3a_s c3 4.576344e-14
r3b c3 3b_m 3.621414e-02
l3b 3b_m 3b_s 2.267186e-12
r3bs 3b_s n4 9.475640e-02
l3bs 3b_s n4 4.576344e-14
c3 c3 g 3.059554e-15
r3g c3 c3_g 3.935389e+04
c3g c3_g g 2.960180e-17
r4a n4 4a_m 3.621414e-02
l4a 4a_m 4a_s 2.267186e-12
r4as 4a_s c4 9.475640e-02
l4as 4a_s c4 4.576344e-14
r4b c4 4b_m 3.621414e-02
l4b 4b_m 4b_s 2.267186e-12
r4bs 4b_s n5 9.475640e-02
l4bs 4b_s n5 4.576344e-14
c4 c4 g 3.059554e-15
r4g c4 c4_g 3.935389e+04
c4g c4_g g 2.960180e-17
r5a n5 5a_m 3.621414e-02
l5a 5a_m 5a_s 2.267186e-12
r5as 5a_s c5 9.475640e-02
l5as 5a_s c5 4.576344e-14
r5b c5 5b_m 3.621414e-02
l5b 5b_m 5b_s 2.267186e-12
r5bs 5b_s n6 9.475640e-02
l5bs 5b_s n6 4.576344e-14
c5 c5 g 3.059554e-15
r5g c5 c5_g 3.935389e+04
c5g c5_g g 2.960180e-17
r6a n6 6a_m 3.621414e-02
l6a 6a_m 6a_s 2.267186e-12
r6as 6a_s c6 9.475640e-02
l6as 6a_s c6 4.576344e-14
r6b c6 6b_m 3.621414e-02
l6b 6b_m 6b_s 2.267186e-12
r6bs 6b_s n7 9.475640e-02
l6bs 6b_s n7 4.576344e-14
c6 c6 g 3.059554e-15
r6g c6 c6_g 3.935389e+04
c6g c6_g g 2.960180e-17
r7a n7 7a_m 3.621414e-02
l7a 7a_m 7a_s 2.267186e-12
r7as 7a_s c7 9.475640e-02
l7as 7a_s c7 4.576344e-14
r7b c7 7b_m 3.621414e-02
l7b 7b_m 7b_s 2.267186e-12
r7bs 7b_s n8 9.475640e-02
l7bs 7b_s n8 4.576344e-14
c7 c7 g 3.059554e-15
r7g c7 c7_g 3.935389e+04
c7g c7_g g 2.960180e-17
r8a n8 8a_m 3.621414e-02
l8a 8a_m 8a_s 2.267186e-12
r8as 8a_s c8 9.475640e-02
l8as 8a_s c8 4.576344e-14
r8b c8 8b_m 3.621414e-02
l8b 8b_m 8b_s 2.267186e-12
r8bs 8b_s n9 9.475640e-02
l8bs 8b_s n9 4.576344e-14
c8 c8 g 3.059554e-15
r8g c8 c8_g 3.935389e+04
c8g c8_g g 2.960180e-17
r9a n9 9a_m 3.621414e-02
l9a 9a_m 9a_s 2.267186e-12
r9as 9a_s c9 9.475640e-02
l9as 9a_s c9 4.576344e-14
r9b c9 9b_m 3.621414e-02
l9b 9b_m 9b_s 2.267186e-12
r9bs 9b_s n10 9.475640e-02
l9bs 9b_s n10 4.576344e-14
c9 c9 g 3.059554e-15
r9g c9 c9_g 3.935389e+04
c9g c9_g g 2.960180e-17
r10a n10 10a_m 3.621414e-02
l10a 10a_m 10a_s 2.267186e-12
r10as 10a_s c10 9.475640e-02
l10as 10a_s c10 4.576344e-14
r10b c10 10b_m 3.621414e-02
l10b 10b_m 10b_s 2.267186e-12
r10bs 10b_s n11 9.475640e-02
l10bs 10b_s n11 4.576344e-14
c10 c10 g 3.059554e-15
r10g c10 c10_g 3.935389e+04
c10g c10_g g 2.960180e-17
r11a n11 11a_m 3.621414e-02
l11a 11a_m 11a_s 2.267186e-12
r11as 11a_s c11 9.475640e-02
l11as 11a_s c11 4.576344e-14
r11b c11 11b_m 3.621414e-02
l11b 11b_m 11b_s 2.267186e-12
r11bs 11b_s n12 9.475640e-02
l11bs 11b_s n12 4.576344e-14
c11 c11 g 3.059554e-15
r11g c11 c11_g 3.935389e+04
c11g c11_g g 2.960180e-17
r12a n12 12a_m 3.621414e-02
l12a 12a_m 12a_s 2.267186e-12
r12as 12a_s c12 9.475640e-02
l12as 12a_s c12 4.576344e-14
r12b c12 12b_m 3.621414e-02
l12b 12b_m 12b_s 2.267186e-12
r12bs 12b_s n13 9.475640e-02
l12bs 12b_s n13 4.576344e-14
c12 c12 g 3.059554e-15
r12g c12 c12_g 3.935389e+04
c12g c12_g g 2.960180e-17
r13a n13 13a_m 3.621414e-02
l13a 13a_m 13a_s 2.267186e-12
r13as 13a_s c13 9.475640e-02
l13as 13a_s c13 4.576344e-14
r13b c13 13b_m 3.621414e-02
l13b 13b_m 13b_s 2.267186e-12
r13bs 13b_s n14 9.475640e-02
l13bs 13b_s n14 4.576344e-14
c13 c13 g 3.059554e-15
r13g c13 c13_g 3.935389e+04
c13g c13_g g 2.960180e-17
r14a n14 14a_m 3.621414e-02
l14a 14a_m 14a_s 2.267186e-12
r14as 14a_s c14 9.475640e-02
l14as 14a_s c14 4.576344e-14
r14b c14 14b_m 3.621414e-02
l14b 14b_m 14b_s 2.267186e-12
r14bs 14b_s b 9.475640e-02
l14bs 14b_s b 4.576344e-14
c14 c14 g 3.059554e-15
r14g c14 c14_g 3.935389e+04
c14g c14_g g 2.960180e-17
.ends

.subckt chain_delay a b g
* 15.582 um x 1194.306 um, 60 sections; R, L, G and C fitted within 1.23, 0.08, 5.65, 0.16 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 4.803063e-02
l0a 0a_m 0a_s 3.039840e-12
r0as 0a_s c0 9.293363e-02
l0as 0a_s c0 6.151346e-14
r0b c0 0b_m 4.803063e-02
l0b 0b_m 0b_s 3.039840e-12
r0bs 0b_s n1 9.293363e-02
l0bs 0b_s n1 6.151346e-14
c0 c0 g 2.456796e-15
r0g c0 c0_g 4.944959e+04
c0g c0_g g 2.355825e-17
r1a n1 1a_m 4.803063e-02
l1a 1a_m 1a_s 3.039840e-12
r1as 1a_s c1 9.293363e-02
l1as 1a_s c1 6.151346e-14
r1b c1 1b_m 4.803063e-02
l1b 1b_m 1b_s 3.039840e-12
r1bs 1b_s n2 9.293363e-02
l1bs 1b_s n2 6.151346e-14
c1 c1 g 2.456796e-15
r1g c1 c1_g 4.944959e+04
c1g c1_g g 2.355825e-17
r2a n2 2a_m 4.803063e-02
l2a 2a_m 2a_s 3.039840e-12
r2as 2a_s c2 9.293363e-02
l2as 2a_s c2 6.151346e-14
r2b c2 2b_m 4.803063e-02
l2b 2b_m 2b_s 3.039840e-12
r2bs 2b_s n3 9.293363e-02
l2bs 2b_s n3 6.151346e-14
c2 c2 g 2.456796e-15
r2g c2 c2_g 4.944959e+04
c2g c2_g g 2.355825e-17
r3a n3 3a_m 4.803063e-02
l3a 3a_m 3a_s 3.039840e-12
r3as 3a_s c3 9.293363e-02
l3as 3a_s c3 6.151346e-14
r3b c3 3b_m 4.803063e-02
l3b 3b_m 3b_s 3.039840e-12
r3bs 3b_s n4 9.293363e-02
l3bs 3b_s n4 6.151346e-14
c3 c3 g 2.456796e-15
r3g c3 c3_g 4.944959e+04
c3g c3_g g 2.355825e-17
r4a n4 4a_m 4.803063e-02
l4a 4a_m 4a_s 3.039840e-12
r4as 4a_s c4 9.293363e-02
l4as 4a_s c4 6.151346e-14
r4b c4 4b_m 4.803063e-02
l4b 4b_m 4b_s 3.039840e-12
r4bs 4b_s n5 9.293363e-02
l4bs 4b_s n5 6.151346e-14
c4 c4 g 2.456796e-15
r4g c4 c4_g 4.944959e+04
c4g c4_g g 2.355825e-17
r5a n5 5a_m 4.803063e-02
l5a 5a_m 5a_s 3.039840e-12
r5as 5a_s c5 9.293363e-02
l5as 5a_s c5 6.151346e-14
r5b c5 5b_m 4.803063e-02
l5b 5b_m 5b_s 3.039840e-12
r5bs 5b_s n6 9.293363e-02
l5bs 5b_s n6 6.151346e-14
c5 c5 g 2.456796e-15
r5g c5 c5_g 4.944959e+04
c5g c5_g g 2.355825e-17
r6a n6 6a_m 4.803063e-02
l6a 6a_m 6a_s 3.039840e-12
r6as 6a_s c6 9.293363e-02
l6as 6a_s c6 6.151346e-14
r6b c6 6b_m 4.803063e-02
l6b 6b_m 6b_s 3.039840e-12
r6bs 6b_s n7 9.293363e-02
l6bs 6b_s n7 6.151346e-14
c6 c6 g 2.456796e-15
r6g c6 c6_g 4.944959e+04
c6g c6_g g 2.355825e-17
r7a n7 7a_m 4.803063e-02
l7a 7a_m 7a_s 3.039840e-12
r7as 7a_s c7 9.293363e-02
l7as 7a_s c7 6.151346e-14
r7b c7 7b_m 4.803063e-02
l7b 7b_m 7b_s 3.039840e-12
r7bs 7b_s n8 9.293363e-02
l7bs 7b_s n8 6.151346e-14
c7 c7 g 2.456796e-15
r7g c7 c7_g 4.944959e+04
c7g c7_g g 2.355825e-17
r8a n8 8a_m 4.803063e-02
l8a 8a_m 8a_s 3.039840e-12
r8as 8a_s c8 9.293363e-02
l8as 8a_s c8 6.151346e-14
r8b c8 8b_m 4.803063e-02
l8b 8b_m 8b_s 3.039840e-12
r8bs 8b_s n9 9.293363e-02
l8bs 8b_s n9 6.151346e-14
c8 c8 g 2.456796e-15
r8g c8 c8_g 4.944959e+04
c8g c8_g g 2.355825e-17
r9a n9 9a_m 4.803063e-02
l9a 9a_m 9a_s 3.039840e-12
r9as 9a_s c9 9.293363e-02
l9as 9a_s c9 6.151346e-14
r9b c9 9b_m 4.803063e-02
l9b 9b_m 9b_s 3.039840e-12
r9bs 9b_s n10 9.293363e-02
l9bs 9b_s n10 6.151346e-14
c9 c9 g 2.456796e-15
r9g c9 c9_g 4.944959e+04
c9g c9_g g 2.355825e-17
r10a n10 10a_m 4.803063e-02
l10a 10a_m 10a_s 3.039840e-12
r10as 10a_s c10 9.293363e-02
l10as 10a_s c10 6.151346e-14
r10b c10 10b_m 4.803063e-02
l10b 10b_m 10b_s 3.039840e-12
r10bs 10b_s n11 9.293363e-02
l10bs 10b_s n11 6.151346e-14
c10 c10 g 2.456796e-15
r10g c10 c10_g 4.944959e+04
c10g c10_g g 2.355825e-17
r11a n11 11a_m 4.803063e-02
l11a 11a_m 11a_s 3.039840e-12
r11as 11a_s c11 9.293363e-02
l11as 11a_s c11 6.151346e-14
r11b c11 11b_m 4.803063e-02
l11b 11b_m 11b_s 3.039840e-12
r11bs 11b_s n12 9.293363e-02
l11bs 11b_s n12 6.151346e-14
c11 c11 g 2.456796e-15
r11g c11 c11_g 4.944959e+04
c11g c11_g g 2.355825e-17
r12a n12 12a_m 4.803063e-02
l12a 12a_m 12a_s 3.039840e-12
r12as 12a_s c12 9.293363e-02
l12as 12a_s c12 6.151346e-14
r12b c12 12b_m 4.803063e-02
l12b 12b_m 12b_s 3.039840e-12
r12bs 12b_s n13 9.293363e-02
l12bs 12b_s n13 6.151346e-14
c12 c12 g 2.456796e-15
r12g c12 c12_g 4.944959e+04
c12g c12_g g 2.355825e-17
r13a n13 13a_m 4.803063e-02
l13a 13a_m 13a_s 3.039840e-12
r13as 13a_s c13 9.293363e-02
l13as 13a_s c13 6.151346e-14
r13b c13 13b_m 4.803063e-02
l13b 13b_m 13b_s 3.039840e-12
r13bs 13b_s n14 9.293363e-02
l13bs 13b_s n14 6.151346e-14
c13 c13 g 2.456796e-15
r13g c13 c13_g 4.944959e+04
c13g c13_g g 2.355825e-17
r14a n14 14a_m 4.803063e-02
l14a 14a_m 14a_s 3.039840e-12
r14as 14a_s c14 9.293363e-02
l14as 14a_s c14 6.151346e-14
r14b c14 14b_m 4.803063e-02
l14b 14b_m 14b_s 3.039840e-12
r14bs 14b_s n15 9.293363e-02
l14bs 14b_s n15 6.151346e-14
c14 c14 g 2.456796e-15
r14g c14 c14_g 4.944959e+04
c14g c14_g g 2.355825e-17
r15a n15 15a_m 4.803063e-02
l15a 15a_m 15a_s 3.039840e-12
r15as 15a_s c15 9.293363e-02
l15as 15a_s c15 6.151346e-14
r15b c15 15b_m 4.803063e-02
l15b 15b_m 15b_s 3.039840e-12
r15bs 15b_s n16 9.293363e-02
l15bs 15b_s n16 6.151346e-14
c15 c15 g 2.456796e-15
r15g c15 c15_g 4.944959e+04
c15g c15_g g 2.355825e-17
r16a n16 16a_m 4.803063e-02
l16a 16a_m 16a_s 3.039840e-12
r16as 16a_s c16 9.293363e-02
l16as 16a_s c16 6.151346e-14
r16b c16 16b_m 4.803063e-02
l16b 16b_m 16b_s 3.039840e-12
r16bs 16b_s n17 9.293363e-02
l16bs 16b_s n17 6.151346e-14
c16 c16 g 2.456796e-15
r16g c16 c16_g 4.944959e+04
c16g c16_g g 2.355825e-17
r17a n17 17a_m 4.803063e-02
l17a 17a_m 17a_s 3.039840e-12
r17as 17a_s c17 9.293363e-02
l17as 17a_s c17 6.151346e-14
r17b c17 17b_m 4.803063e-02
l17b 17b_m 17b_s 3.039840e-12
r17bs 17b_s n18 9.293363e-02
l17bs 17b_s n18 6.151346e-14
c17 c17 g 2.456796e-15
r17g c17 c17_g 4.944959e+04
c17g c17_g g 2.355825e-17
r18a n18 18a_m 4.803063e-02
l18a 18a_m 18a_s 3.039840e-12
r18as 18a_s c18 9.293363e-02
l18as 18a_s c18 6.151346e-14
r18b c18 18b_m 4.803063e-02
l18b 18b_m 18b_s 3.039840e-12
r18bs 18b_s n19 9.293363e-02
l18bs 18b_s n19 6.151346e-14
c18 c18 g 2.456796e-15
r18g c18 c18_g 4.944959e+04
c18g c18_g g 2.355825e-17
r19a n19 19a_m 4.803063e-02
l19a 19a_m 19a_s 3.039840e-12
r19as 19a_s c19 9.293363e-02
l19as 19a_s c19 6.151346e-14
r19b c19 19b_m 4.803063e-02
l19b 19b_m 19b_s 3.039840e-12
r19bs 19b_s n20 9.293363e-02
l19bs 19b_s n20 6.151346e-14
c19 c19 g 2.456796e-15
r19g c19 c19_g 4.944959e+04
c19g c19_g g 2.355825e-17
r20a n20 20a_m 4.803063e-02
l20a 20a_m 20a_s 3.039840e-12
r20as 20a_s c20 9.293363e-02
l20as 20a_s c20 6.151346e-14
r20b c20 20b_m 4.803063e-02
l20b 20b_m 20b_s 3.039840e-12
r20bs 20b_s n21 9.293363e-02
l20bs 20b_s n21 6.151346e-14
c20 c20 g 2.456796e-15
r20g c20 c20_g 4.944959e+04
c20g c20_g g 2.355825e-17
r21a n21 21a_m 4.803063e-02
l21a 21a_m 21a_s 3.039840e-12
r21as 21a_s c21 9.293363e-02
l21as 21a_s c21 6.151346e-14
r21b c21 21b_m 4.803063e-02
l21b 21b_m 21b_s 3.039840e-12
r21bs 21b_s n22 9.293363e-02
l21bs 21b_s n22 6.151346e-14
c21 c21 g 2.456796e-15
r21g c21 c21_g 4.944959e+04
c21g c21_g g 2.355825e-17
r22a n22 22a_m 4.803063e-02
l22a 22a_m 22a_s 3.039840e-12
r22as 22a_s c22 9.293363e-02
l22as 22a_s c22 6.151346e-14
r22b c22 22b_m 4.803063e-02
l22b 22b_m 22b_s 3.039840e-12
r22bs 22b_s n23 9.293363e-02
l22bs 22b_s n23 6.151346e-14
c22 c22 g 2.456796e-15
r22g c22 c22_g 4.944959e+04
c22g c22_g g 2.355825e-17
r23a n23 23a_m 4.803063e-02
l23a 23a_m 23a_s 3.039840e-12
r23as 23a_s c23 9.293363e-02
l23as 23a_s c23 6.151346e-14
r23b c23 23b_m 4.803063e-02
l23b 23b_m 23b_s 3.039840e-12
r23bs 23b_s n24 9.293363e-02
l23bs 23b_s n24 6.151346e-14
c23 c23 g 2.456796e-15
r23g c23 c23_g 4.944959e+04
c23g c23_g g 2.355825e-17
r24a n24 24a_m 4.803063e-02
l24a 24a_m 24a_s 3.039840e-12
r24as 24a_s c24 9.293363e-02
l24as 24a_s c24 6.151346e-14
r24b c24 24b_m 4.803063e-02
l24b 24b_m 24b_s 3.039840e-12
r24bs 24b_s n25 9.293363e-02
l24bs 24b_s n25 6.151346e-14
c24 c24 g 2.456796e-15
r24g c24 c24_g 4.944959e+04
c24g c24_g g 2.355825e-17
r25a n25 25a_m 4.803063e-02
l25a 25a_m 25a_s 3.039840e-12
r25as 25a_s c25 9.293363e-02
l25as 25a_s c25 6.151346e-14
r25b c25 25b_m 4.803063e-02
l25b 25b_m 25b_s 3.039840e-12
r25bs 25b_s n26 9.293363e-02
l25bs 25b_s n26 6.151346e-14
c25 c25 g 2.456796e-15
r25g c25 c25_g 4.944959e+04
c25g c25_g g 2.355825e-17
r26a n26 26a_m 4.803063e-02
l26a 26a_m 26a_s 3.039840e-12
r26as 26a_s c26 9.293363e-02
l26as 26a_s c26 6.151346e-14
r26b c26 26b_m 4.803063e-02
l26b 26b_m 26b_s 3.039840e-12
r26bs 26b_s n27 9.293363e-02
l26bs 26b_s n27 6.151346e-14
c26 c26 g 2.456796e-15
r26g c26 c26_g 4.944959e+04
c26g c26_g g 2.355825e-17
r27a n27 27a_m 4.803063e-02
l27a 27a_m 27a_s 3.039840e-12
r27as 27a_s c27 9.293363e-02
l27as 27a_s c27 6.151346e-14
r27b c27 27b_m 4.803063e-02
l27b 27b_m 27b_s 3.039840e-12
r27bs 27b_s n28 9.293363e-02
l27bs 27b_s n28 6.151346e-14
c27 c27 g 2.456796e-15
r27g c27 c27_g 4.944959e+04
c27g c27_g g 2.355825e-17
r28a n28 28a_m 4.803063e-02
l28a 28a_m 28a_s 3.039840e-12
r28as 28a_s c28 9.293363e-02
l28as 28a_s c28 6.151346e-14
r28b c28 28b_m 4.803063e-02
l28b 28b_m 28b_s 3.039840e-12
r28bs 28b_s n29 9.293363e-02
l28bs 28b_s n29 6.151346e-14
c28 c28 g 2.456796e-15
r28g c28 c28_g 4.944959e+04
c28g c28_g g 2.355825e-17
r29a n29 29a_m 4.803063e-02
l29a 29a_m 29a_s 3.039840e-12
r29as 29a_s c29 9.293363e-02
l29as 29a_s c29 6.151346e-14
r29b c29 29b_m 4.803063e-02
l29b 29b_m 29b_s 3.039840e-12
r29bs 29b_s n30 9.293363e-02
l29bs 29b_s n30 6.151346e-14
c29 c29 g 2.456796e-15
r29g c29 c29_g 4.944959e+04
c29g c29_g g 2.355825e-17
r30a n30 30a_m 4.803063e-02
l30a 30a_m 30a_s 3.039840e-12
r30as 30a_s c30 9.293363e-02
l30as 30a_s c30 6.151346e-14
r30b c30 30b_m 4.803063e-02
l30b 30b_m 30b_s 3.039840e-12
r30bs 30b_s n31 9.293363e-02
l30bs 30b_s n31 6.151346e-14
c30 c30 g 2.456796e-15
r30g c30 c30_g 4.944959e+04
c30g c30_g g 2.355825e-17
r31a n31 31a_m 4.803063e-02
l31a 31a_m 31a_s 3.039840e-12
r31as 31a_s c31 9.293363e-02
l31as 31a_s c31 6.151346e-14
r31b c31 31b_m 4.803063e-02
l31b 31b_m 31b_s 3.039840e-12
r31bs 31b_s n32 9.293363e-02
l31bs 31b_s n32 6.151346e-14
c31 c31 g 2.456796e-15
r31g c31 c31_g 4.944959e+04
c31g c31_g g 2.355825e-17
r32a n32 32a_m 4.803063e-02
l32a 32a_m 32a_s 3.039840e-12
r32as 32a_s c32 9.293363e-02
l32as 32a_s c32 6.151346e-14
r32b c32 32b_m 4.803063e-02
l32b 32b_m 32b_s 3.039840e-12
r32bs 32b_s n33 9.293363e-02
l32bs 32b_s n33 6.151346e-14
c32 c32 g 2.456796e-15
r32g c32 c32_g 4.944959e+04
c32g c32_g g 2.355825e-17
r33a n33 33a_m 4.803063e-02
l33a 33a_m 33a_s 3.039840e-12
r33as 33a_s c33 9.293363e-02
l33as 33a_s c33 6.151346e-14
r33b c33 33b_m 4.803063e-02
l33b 33b_m 33b_s 3.039840e-12
r33bs 33b_s n34 9.293363e-02
l33bs 33b_s n34 6.151346e-14
c33 c33 g 2.456796e-15
r33g c33 c33_g 4.944959e+04
c33g c33_g g 2.355825e-17
r34a n34 34a_m 4.803063e-02
l34a 34a_m 34a_s 3.039840e-12
r34as 34a_s c34 9.293363e-02
l34as 34a_s c34 6.151346e-14
r34b c34 34b_m 4.803063e-02
l34b 34b_m 34b_s 3.039840e-12
r34bs 34b_s n35 9.293363e-02
l34bs 34b_s n35 6.151346e-14
c34 c34 g 2.456796e-15
r34g c34 c34_g 4.944959e+04
c34g c34_g g 2.355825e-17
r35a n35 35a_m 4.803063e-02
l35a 35a_m 35a_s 3.039840e-12
r35as 35a_s c35 9.293363e-02
l35as 35a_s c35 6.151346e-14
r35b c35 35b_m 4.803063e-02
l35b 35b_m 35b_s 3.039840e-12
r35bs 35b_s n36 9.293363e-02
l35bs 35b_s n36 6.151346e-14
c35 c35 g 2.456796e-15
r35g c35 c35_g 4.944959e+04
c35g c35_g g 2.355825e-17
r36a n36 36a_m 4.803063e-02
l36a 36a_m 36a_s 3.039840e-12
r36as 36a_s c36 9.293363e-02
l36as 36a_s c36 6.151346e-14
r36b c36 36b_m 4.803063e-02
l36b 36b_m 36b_s 3.039840e-12
r36bs 36b_s n37 9.293363e-02
l36bs 36b_s n37 6.151346e-14
c36 c36 g 2.456796e-15
r36g c36 c36_g 4.944959e+04
c36g c36_g g 2.355825e-17
r37a n37 37a_m 4.803063e-02
l37a 37a_m 37a_s 3.039840e-12
r37as 37a_s c37 9.293363e-02
l37as 37a_s c37 6.151346e-14
r37b c37 37b_m 4.803063e-02
l37b 37b_m 37b_s 3.039840e-12
r37bs 37b_s n38 9.293363e-02
l37bs 37b_s n38 6.151346e-14
c37 c37 g 2.456796e-15
r37g c37 c37_g 4.944959e+04
c37g c37_g g 2.355825e-17
r38a n38 38a_m 4.803063e-02
l38a 38a_m 38a_s 3.039840e-12
r38as 38a_s c38 9.293363e-02
l38as 38a_s c38 6.151346e-14
r38b c38 38b_m 4.803063e-02
l38b 38b_m 38b_s 3.039840e-12
r38bs 38b_s n39 9.293363e-02
l38bs 38b_s n39 6.151346e-14
c38 c38 g 2.456796e-15
r38g c38 c38_g 4.944959e+04
c38g c38_g g 2.355825e-17
r39a n39 39a_m 4.803063e-02
l39a 39a_m 39a_s 3.039840e-12
r39as 39a_s c39 9.293363e-02
l39as 39a_s c39 6.151346e-14
r39b c39 39b_m 4.803063e-02
l39b 39b_m 39b_s 3.039840e-12
r39bs 39b_s n40 9.293363e-02
l39bs 39b_s n40 6.151346e-14
c39 c39 g 2.456796e-15
r39g c39 c39_g 4.944959e+04
c39g c39_g g 2.355825e-17
r40a n40 40a_m 4.803063e-02
l40a 40a_m 40a_s 3.039840e-12
r40as 40a_s c40 9.293363e-02
l40as 40a_s c40 6.151346e-14
r40b c40 40b_m 4.803063e-02
l40b 40b_m 40b_s 3.039840e-12
r40bs 40b_s n41 9.293363e-02
l40bs 40b_s n41 6.151346e-14
c40 c40 g 2.456796e-15
r40g c40 c40_g 4.944959e+04
c40g c40_g g 2.355825e-17
r41a n41 41a_m 4.803063e-02
l41a 41a_m 41a_s 3.039840e-12
r41as 41a_s c41 9.293363e-02
l41as 41a_s c41 6.151346e-14
r41b c41 41b_m 4.803063e-02
l41b 41b_m 41b_s 3.039840e-12
r41bs 41b_s n42 9.293363e-02
l41bs 41b_s n42 6.151346e-14
c41 c41 g 2.456796e-15
r41g c41 c41_g 4.944959e+04
c41g c41_g g 2.355825e-17
r42a n42 42a_m 4.803063e-02
l42a 42a_m 42a_s 3.039840e-12
r42as 42a_s c42 9.293363e-02
l42as 42a_s c42 6.151346e-14
r42b c42 42b_m 4.803063e-02
l42b 42b_m 42b_s 3.039840e-12
r42bs 42b_s n43 9.293363e-02
l42bs 42b_s n43 6.151346e-14
c42 c42 g 2.456796e-15
r42g c42 c42_g 4.944959e+04
c42g c42_g g 2.355825e-17
r43a n43 43a_m 4.803063e-02
l43a 43a_m 43a_s 3.039840e-12
r43as 43a_s c43 9.293363e-02
l43as 43a_s c43 6.151346e-14
r43b c43 43b_m 4.803063e-02
l43b 43b_m 43b_s 3.039840e-12
r43bs 43b_s n44 9.293363e-02
l43bs 43b_s n44 6.151346e-14
c43 c43 g 2.456796e-15
r43g c43 c43_g 4.944959e+04
c43g c43_g g 2.355825e-17
r44a n44 44a_m 4.803063e-02
l44a 44a_m 44a_s 3.039840e-12
r44as 44a_s c44 9.293363e-02
l44as 44a_s c44 6.151346e-14
r44b c44 44b_m 4.803063e-02
l44b 44b_m 44b_s 3.039840e-12
r44bs 44b_s n45 9.293363e-02
l44bs 44b_s n45 6.151346e-14
c44 c44 g 2.456796e-15
r44g c44 c44_g 4.944959e+04
c44g c44_g g 2.355825e-17
r45a n45 45a_m 4.803063e-02
l45a 45a_m 45a_s 3.039840e-12
r45as 45a_s c45 9.293363e-02
l45as 45a_s c45 6.151346e-14
r45b c45 45b_m 4.803063e-02
l45b 45b_m 45b_s 3.039840e-12
r45bs 45b_s n46 9.293363e-02
l45bs 45b_s n46 6.151346e-14
c45 c45 g 2.456796e-15
r45g c45 c45_g 4.944959e+04
c45g c45_g g 2.355825e-17
r46a n46 46a_m 4.803063e-02
l46a 46a_m 46a_s 3.039840e-12
r46as 46a_s c46 9.293363e-02
l46as 46a_s c46 6.151346e-14
r46b c46 46b_m 4.803063e-02
l46b 46b_m 46b_s 3.039840e-12
r46bs 46b_s n47 9.293363e-02
l46bs 46b_s n47 6.151346e-14
c46 c46 g 2.456796e-15
r46g c46 c46_g 4.944959e+04
c46g c46_g g 2.355825e-17
r47a n47 47a_m 4.803063e-02
l47a 47a_m 47a_s 3.039840e-12
r47as 47a_s c47 9.293363e-02
l47as 47a_s c47 6.151346e-14
r47b c47 47b_m 4.803063e-02
l47b 47b_m 47b_s 3.039840e-12
r47bs 47b_s n48 9.293363e-02
l47bs 47b_s n48 6.151346e-14
c47 c47 g 2.456796e-15
r47g c47 c47_g 4.944959e+04
c47g c47_g g 2.355825e-17
r48a n48 48a_m 4.803063e-02
l48a 48a_m 48a_s 3.039840e-12
r48as 48a_s c48 9.293363e-02
l48as 48a_s c48 6.151346e-14
r48b c48 48b_m 4.803063e-02
l48b 48b_m 48b_s 3.039840e-12
r48bs 48b_s n49 9.293363e-02
l48bs 48b_s n49 6.151346e-14
c48 c48 g 2.456796e-15
r48g c48 c48_g 4.944959e+04
c48g c48_g g 2.355825e-17
r49a n49 49a_m 4.803063e-02
l49a 49a_m 49a_s 3.039840e-12
r49as 49a_s c49 9.293363e-02
l49as 49a_s c49 6.151346e-14
r49b c49 49b_m 4.803063e-02
l49b 49b_m 49b_s 3.039840e-12
r49bs 49b_s n50 9.293363e-02
l49bs 49b_s n50 6.151346e-14
c49 c49 g 2.456796e-15
r49g c49 c49_g 4.944959e+04
c49g c49_g g 2.355825e-17
r50a n50 50a_m 4.803063e-02
l50a 50a_m 50a_s 3.039840e-12
r50as 50a_s c50 9.293363e-02
l50as 50a_s c50 6.151346e-14
r50b c50 50b_m 4.803063e-02
l50b 50b_m 50b_s 3.039840e-12
r50bs 50b_s n51 9.293363e-02
l50bs 50b_s n51 6.151346e-14
c50 c50 g 2.456796e-15
r50g c50 c50_g 4.944959e+04
c50g c50_g g 2.355825e-17
r51a n51 51a_m 4.803063e-02
l51a 51a_m 51a_s 3.039840e-12
r51as 51a_s c51 9.293363e-02
l51as 51a_s c51 6.151346e-14
r51b c51 51b_m 4.803063e-02
l51b 51b_m 51b_s 3.039840e-12
r51bs 51b_s n52 9.293363e-02
l51bs 51b_s n52 6.151346e-14
c51 c51 g 2.456796e-15
r51g c51 c51_g 4.944959e+04
c51g c51_g g 2.355825e-17
r52a n52 52a_m 4.803063e-02
l52a 52a_m 52a_s 3.039840e-12
r52as 52a_s c52 9.293363e-02
l52as 52a_s c52 6.151346e-14
r52b c52 52b_m 4.803063e-02
l52b 52b_m 52b_s 3.039840e-12
r52bs 52b_s n53 9.293363e-02
l52bs 52b_s n53 6.151346e-14
c52 c52 g 2.456796e-15
r52g c52 c52_g 4.944959e+04
c52g c52_g g 2.355825e-17
r53a n53 53a_m 4.803063e-02
l53a 53a_m 53a_s 3.039840e-12
r53as 53a_s c53 9.293363e-02
l53as 53a_s c53 6.151346e-14
r53b c53 53b_m 4.803063e-02
l53b 53b_m 53b_s 3.039840e-12
r53bs 53b_s n54 9.293363e-02
l53bs 53b_s n54 6.151346e-14
c53 c53 g 2.456796e-15
r53g c53 c53_g 4.944959e+04
c53g c53_g g 2.355825e-17
r54a n54 54a_m 4.803063e-02
l54a 54a_m 54a_s 3.039840e-12
r54as 54a_s c54 9.293363e-02
l54as 54a_s c54 6.151346e-14
r54b c54 54b_m 4.803063e-02
l54b 54b_m 54b_s 3.039840e-12
r54bs 54b_s n55 9.293363e-02
l54bs 54b_s n55 6.151346e-14
c54 c54 g 2.456796e-15
r54g c54 c54_g 4.944959e+04
c54g c54_g g 2.355825e-17
r55a n55 55a_m 4.803063e-02
l55a 55a_m 55a_s 3.039840e-12
r55as 55a_s c55 9.293363e-02
l55as 55a_s c55 6.151346e-14
r55b c55 55b_m 4.803063e-02
l55b 55b_m 55b_s 3.039840e-12
r55bs 55b_s n56 9.293363e-02
l55bs 55b_s n56 6.151346e-14
c55 c55 g 2.456796e-15
r55g c55 c55_g 4.944959e+04
c55g c55_g g 2.355825e-17
r56a n56 56a_m 4.803063e-02
l56a 56a_m 56a_s 3.039840e-12
r56as 56a_s c56 9.293363e-02
l56as 56a_s c56 6.151346e-14
r56b c56 56b_m 4.803063e-02
l56b 56b_m 56b_s 3.039840e-12
r56bs 56b_s n57 9.293363e-02
l56bs 56b_s n57 6.151346e-14
c56 c56 g 2.456796e-15
r56g c56 c56_g 4.944959e+04
c56g c56_g g 2.355825e-17
r57a n57 57a_m 4.803063e-02
l57a 57a_m 57a_s 3.039840e-12
r57as 57a_s c57 9.293363e-02
l57as 57a_s c57 6.151346e-14
r57b c57 57b_m 4.803063e-02
l57b 57b_m 57b_s 3.039840e-12
r57bs 57b_s n58 9.293363e-02
l57bs 57b_s n58 6.151346e-14
c57 c57 g 2.456796e-15
r57g c57 c57_g 4.944959e+04
c57g c57_g g 2.355825e-17
r58a n58 58a_m 4.803063e-02
l58a 58a_m 58a_s 3.039840e-12
r58as 58a_s c58 9.293363e-02
l58as 58a_s c58 6.151346e-14
r58b c58 58b_m 4.803063e-02
l58b 58b_m 58b_s 3.039840e-12
r58bs 58b_s n59 9.293363e-02
l58bs 58b_s n59 6.151346e-14
c58 c58 g 2.456796e-15
r58g c58 c58_g 4.944959e+04
c58g c58_g g 2.355825e-17
r59a n59 59a_m 4.803063e-02
l59a 59a_m 59a_s 3.039840e-12
r59as 59a_s c59 9.293363e-02
l59as 59a_s c59 6.151346e-14
r59b c59 59b_m 4.803063e-02
l59b 59b_m 59b_s 3.039840e-12
r59bs 59b_s b 9.293363e-02
l59bs 59b_s b 6.151346e-14
c59 c59 g 2.456796e-15
r59g c59 c59_g 4.944959e+04
c59g c59_g g 2.355825e-17
.ends

.subckt chain_wamp_line a b g
* 15.582 um x 163.810 um, 9 sections; R, L, G and C fitted within 1.23, 0.08, 5.65, 0.16 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 4.391893e-02
l0a 0a_m 0a_s 2.779613e-12
r0as 0a_s c0 8.497798e-02
l0as 0a_s c0 5.624756e-14
r0b c0 0b_m 4.391893e-02
l0b 0b_m 0b_s 2.779613e-12
r0bs 0b_s n1 8.497798e-02
l0bs 0b_s n1 5.624756e-14
c0 c0 g 2.246480e-15
r0g c0 c0_g 5.407907e+04
c0g c0_g g 2.154153e-17
r1a n1 1a_m 4.391893e-02
l1a 1a_m 1a_s 2.779613e-12
r1as 1a_s c1 8.497798e-02
l1as 1a_s c1 5.624756e-14
r1b c1 1b_m 4.391893e-02
l1b 1b_m 1b_s 2.779613e-12
r1bs 1b_s n2 8.497798e-02
l1bs 1b_s n2 5.624756e-14
c1 c1 g 2.246480e-15
r1g c1 c1_g 5.407907e+04
c1g c1_g g 2.154153e-17
r2a n2 2a_m 4.391893e-02
l2a 2a_m 2a_s 2.779613e-12
r2as 2a_s c2 8.497798e-02
l2as 2a_s c2 5.624756e-14
r2b c2 2b_m 4.391893e-02
l2b 2b_m 2b_s 2.779613e-12
r2bs 2b_s n3 8.497798e-02
l2bs 2b_s n3 5.624756e-14
c2 c2 g 2.246480e-15
r2g c2 c2_g 5.407907e+04
c2g c2_g g 2.154153e-17
r3a n3 3a_m 4.391893e-02
l3a 3a_m 3a_s 2.779613e-12
r3as 3a_s c3 8.497798e-02
l3as 3a_s c3 5.624756e-14
r3b c3 3b_m 4.391893e-02
l3b 3b_m 3b_s 2.779613e-12
r3bs 3b_s n4 8.497798e-02
l3bs 3b_s n4 5.624756e-14
c3 c3 g 2.246480e-15
r3g c3 c3_g 5.407907e+04
c3g c3_g g 2.154153e-17
r4a n4 4a_m 4.391893e-02
l4a 4a_m 4a_s 2.779613e-12
r4as 4a_s c4 8.497798e-02
l4as 4a_s c4 5.624756e-14
r4b c4 4b_m 4.391893e-02
l4b 4b_m 4b_s 2.779613e-12
r4bs 4b_s n5 8.497798e-02
l4bs 4b_s n5 5.624756e-14
c4 c4 g 2.246480e-15
r4g c4 c4_g 5.407907e+04
c4g c4_g g 2.154153e-17
r5a n5 5a_m 4.391893e-02
l5a 5a_m 5a_s 2.779613e-12
r5as 5a_s c5 8.497798e-02
l5as 5a_s c5 5.624756e-14
r5b c5 5b_m 4.391893e-02
l5b 5b_m 5b_s 2.779613e-12
r5bs 5b_s n6 8.497798e-02
l5bs 5b_s n6 5.624756e-14
c5 c5 g 2.246480e-15
r5g c5 c5_g 5.407907e+04
c5g c5_g g 2.154153e-17
r6a n6 6a_m 4.391893e-02
l6a 6a_m 6a_s 2.779613e-12
r6as 6a_s c6 8.497798e-02
l6as 6a_s c6 5.624756e-14
r6b c6 6b_m 4.391893e-02
l6b 6b_m 6b_s 2.779613e-12
r6bs 6b_s n7 8.497798e-02
l6bs 6b_s n7 5.624756e-14
c6 c6 g 2.246480e-15
r6g c6 c6_g 5.407907e+04
c6g c6_g g 2.154153e-17
r7a n7 7a_m 4.391893e-02
l7a 7a_m 7a_s 2.779613e-12
r7as 7a_s c7 8.497798e-02
l7as 7a_s c7 5.624756e-14
r7b c7 7b_m 4.391893e-02
l7b 7b_m 7b_s 2.779613e-12
r7bs 7b_s n8 8.497798e-02
l7bs 7b_s n8 5.624756e-14
c7 c7 g 2.246480e-15
r7g c7 c7_g 5.407907e+04
c7g c7_g g 2.154153e-17
r8a n8 8a_m 4.391893e-02
l8a 8a_m 8a_s 2.779613e-12
r8as 8a_s c8 8.497798e-02
l8as 8a_s c8 5.624756e-14
r8b c8 8b_m 4.391893e-02
l8b 8b_m 8b_s 2.779613e-12
r8bs 8b_s b 8.497798e-02
l8bs 8b_s b 5.624756e-14
c8 c8 g 2.246480e-15
r8g c8 c8_g 5.407907e+04
c8g c8_g g 2.154153e-17
.ends

.subckt chain_tree_line a b g
* 15.582 um x 313.810 um, 16 sections; R, L, G and C fitted within 1.23, 0.08, 5.65, 0.16 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 4.732610e-02
l0a 0a_m 0a_s 2.995251e-12
r0as 0a_s c0 9.157044e-02
l0as 0a_s c0 6.061115e-14
r0b c0 0b_m 4.732610e-02
l0b 0b_m 0b_s 2.995251e-12
r0bs 0b_s n1 9.157044e-02
l0bs 0b_s n1 6.061115e-14
c0 c0 g 2.420758e-15
r0g c0 c0_g 5.018574e+04
c0g c0_g g 2.321269e-17
r1a n1 1a_m 4.732610e-02
l1a 1a_m 1a_s 2.995251e-12
r1as 1a_s c1 9.157044e-02
l1as 1a_s c1 6.061115e-14
r1b c1 1b_m 4.732610e-02
l1b 1b_m 1b_s 2.995251e-12
r1bs 1b_s n2 9.157044e-02
l1bs 1b_s n2 6.061115e-14
c1 c1 g 2.420758e-15
r1g c1 c1_g 5.018574e+04
c1g c1_g g 2.321269e-17
r2a n2 2a_m 4.732610e-02
l2a 2a_m 2a_s 2.995251e-12
r2as 2a_s c2 9.157044e-02
l2as 2a_s c2 6.061115e-14
r2b c2 2b_m 4.732610e-02
l2b 2b_m 2b_s 2.995251e-12
r2bs 2b_s n3 9.157044e-02
l2bs 2b_s n3 6.061115e-14
c2 c2 g 2.420758e-15
r2g c2 c2_g 5.018574e+04
c2g c2_g g 2.321269e-17
r3a n3 3a_m 4.732610e-02
l3a 3a_m 3a_s 2.995251e-12
r3as 3a_s c3 9.157044e-02
l3as 3a_s c3 6.061115e-14
r3b c3 3b_m 4.732610e-02
l3b 3b_m 3b_s 2.995251e-12
r3bs 3b_s n4 9.157044e-02
l3bs 3b_s n4 6.061115e-14
c3 c3 g 2.420758e-15
r3g c3 c3_g 5.018574e+04
c3g c3_g g 2.321269e-17
r4a n4 4a_m 4.732610e-02
l4a 4a_m 4a_s 2.995251e-12
r4as 4a_s c4 9.157044e-02
l4as 4a_s c4 6.061115e-14
r4b c4 4b_m 4.732610e-02
l4b 4b_m 4b_s 2.995251e-12
r4bs 4b_s n5 9.157044e-02
l4bs 4b_s n5 6.061115e-14
c4 c4 g 2.420758e-15
r4g c4 c4_g 5.018574e+04
c4g c4_g g 2.321269e-17
r5a n5 5a_m 4.732610e-02
l5a 5a_m 5a_s 2.995251e-12
r5as 5a_s c5 9.157044e-02
l5as 5a_s c5 6.061115e-14
r5b c5 5b_m 4.732610e-02
l5b 5b_m 5b_s 2.995251e-12
r5bs 5b_s n6 9.157044e-02
l5bs 5b_s n6 6.061115e-14
c5 c5 g 2.420758e-15
r5g c5 c5_g 5.018574e+04
c5g c5_g g 2.321269e-17
r6a n6 6a_m 4.732610e-02
l6a 6a_m 6a_s 2.995251e-12
r6as 6a_s c6 9.157044e-02
l6as 6a_s c6 6.061115e-14
r6b c6 6b_m 4.732610e-02
l6b 6b_m 6b_s 2.995251e-12
r6bs 6b_s n7 9.157044e-02
l6bs 6b_s n7 6.061115e-14
c6 c6 g 2.420758e-15
r6g c6 c6_g 5.018574e+04
c6g c6_g g 2.321269e-17
r7a n7 7a_m 4.732610e-02
l7a 7a_m 7a_s 2.995251e-12
r7as 7a_s c7 9.157044e-02
l7as 7a_s c7 6.061115e-14
r7b c7 7b_m 4.732610e-02
l7b 7b_m 7b_s 2.995251e-12
r7bs 7b_s n8 9.157044e-02
l7bs 7b_s n8 6.061115e-14
c7 c7 g 2.420758e-15
r7g c7 c7_g 5.018574e+04
c7g c7_g g 2.321269e-17
r8a n8 8a_m 4.732610e-02
l8a 8a_m 8a_s 2.995251e-12
r8as 8a_s c8 9.157044e-02
l8as 8a_s c8 6.061115e-14
r8b c8 8b_m 4.732610e-02
l8b 8b_m 8b_s 2.995251e-12
r8bs 8b_s n9 9.157044e-02
l8bs 8b_s n9 6.061115e-14
c8 c8 g 2.420758e-15
r8g c8 c8_g 5.018574e+04
c8g c8_g g 2.321269e-17
r9a n9 9a_m 4.732610e-02
l9a 9a_m 9a_s 2.995251e-12
r9as 9a_s c9 9.157044e-02
l9as 9a_s c9 6.061115e-14
r9b c9 9b_m 4.732610e-02
l9b 9b_m 9b_s 2.995251e-12
r9bs 9b_s n10 9.157044e-02
l9bs 9b_s n10 6.061115e-14
c9 c9 g 2.420758e-15
r9g c9 c9_g 5.018574e+04
c9g c9_g g 2.321269e-17
r10a n10 10a_m 4.732610e-02
l10a 10a_m 10a_s 2.995251e-12
r10as 10a_s c10 9.157044e-02
l10as 10a_s c10 6.061115e-14
r10b c10 10b_m 4.732610e-02
l10b 10b_m 10b_s 2.995251e-12
r10bs 10b_s n11 9.157044e-02
l10bs 10b_s n11 6.061115e-14
c10 c10 g 2.420758e-15
r10g c10 c10_g 5.018574e+04
c10g c10_g g 2.321269e-17
r11a n11 11a_m 4.732610e-02
l11a 11a_m 11a_s 2.995251e-12
r11as 11a_s c11 9.157044e-02
l11as 11a_s c11 6.061115e-14
r11b c11 11b_m 4.732610e-02
l11b 11b_m 11b_s 2.995251e-12
r11bs 11b_s n12 9.157044e-02
l11bs 11b_s n12 6.061115e-14
c11 c11 g 2.420758e-15
r11g c11 c11_g 5.018574e+04
c11g c11_g g 2.321269e-17
r12a n12 12a_m 4.732610e-02
l12a 12a_m 12a_s 2.995251e-12
r12as 12a_s c12 9.157044e-02
l12as 12a_s c12 6.061115e-14
r12b c12 12b_m 4.732610e-02
l12b 12b_m 12b_s 2.995251e-12
r12bs 12b_s n13 9.157044e-02
l12bs 12b_s n13 6.061115e-14
c12 c12 g 2.420758e-15
r12g c12 c12_g 5.018574e+04
c12g c12_g g 2.321269e-17
r13a n13 13a_m 4.732610e-02
l13a 13a_m 13a_s 2.995251e-12
r13as 13a_s c13 9.157044e-02
l13as 13a_s c13 6.061115e-14
r13b c13 13b_m 4.732610e-02
l13b 13b_m 13b_s 2.995251e-12
r13bs 13b_s n14 9.157044e-02
l13bs 13b_s n14 6.061115e-14
c13 c13 g 2.420758e-15
r13g c13 c13_g 5.018574e+04
c13g c13_g g 2.321269e-17
r14a n14 14a_m 4.732610e-02
l14a 14a_m 14a_s 2.995251e-12
r14as 14a_s c14 9.157044e-02
l14as 14a_s c14 6.061115e-14
r14b c14 14b_m 4.732610e-02
l14b 14b_m 14b_s 2.995251e-12
r14bs 14b_s n15 9.157044e-02
l14bs 14b_s n15 6.061115e-14
c14 c14 g 2.420758e-15
r14g c14 c14_g 5.018574e+04
c14g c14_g g 2.321269e-17
r15a n15 15a_m 4.732610e-02
l15a 15a_m 15a_s 2.995251e-12
r15as 15a_s c15 9.157044e-02
l15as 15a_s c15 6.061115e-14
r15b c15 15b_m 4.732610e-02
l15b 15b_m 15b_s 2.995251e-12
r15bs 15b_s b 9.157044e-02
l15bs 15b_s b 6.061115e-14
c15 c15 g 2.420758e-15
r15g c15 c15_g 5.018574e+04
c15g c15_g g 2.321269e-17
.ends

.subckt wilkinson_z50_f140_feed a b g
* 15.580 um x 7.299 um, 2 sections; R, L, G and C fitted within 1.23, 0.08, 5.65, 0.16 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 8.807239e-03
l0a 0a_m 0a_s 5.574075e-13
r0as 0a_s c0 1.704006e-02
l0as 0a_s c0 1.127984e-14
r0b c0 0b_m 8.807239e-03
l0b 0b_m 0b_s 5.574075e-13
r0bs 0b_s n1 1.704006e-02
l0bs 0b_s n1 1.127984e-14
c0 c0 g 4.504282e-16
r0g c0 c0_g 2.697163e+05
c0g c0_g g 4.319153e-18
r1a n1 1a_m 8.807239e-03
l1a 1a_m 1a_s 5.574075e-13
r1as 1a_s c1 1.704006e-02
l1as 1a_s c1 1.127984e-14
r1b c1 1b_m 8.807239e-03
l1b 1b_m 1b_s 5.574075e-13
r1bs 1b_s b 1.704006e-02
l1bs 1b_s b 1.127984e-14
c1 c1 g 4.504282e-16
r1g c1 c1_g 2.697163e+05
c1g c1_g g 4.319153e-18
.ends

.subckt wilkinson_z50_f140_u0 a b g
* 6.380 um x 138.283 um, 7 sections; R, L, G and C fitted within 0.76, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 6.878409e-02
l0a 0a_m 0a_s 4.232759e-12
r0as 0a_s c0 1.206573e-01
l0as 0a_s c0 1.087216e-13
r0b c0 0b_m 6.878409e-02
l0b 0b_m 0b_s 4.232759e-12
r0bs 0b_s n1 1.206573e-01
l0bs 0b_s n1 1.087216e-13
c0 c0 g 1.712652e-15
r0g c0 c0_g 7.149960e+04
c0g c0_g g 1.629297e-17
r1a n1 1a_m 6.878409e-02
l1a 1a_m 1a_s 4.232759e-12
r1as 1a_s c1 1.206573e-01
l1as 1a_s c1 1.087216e-13
r1b c1 1b_m 6.878409e-02
l1b 1b_m 1b_s 4.232759e-12
r1bs 1b_s n2 1.206573e-01
l1bs 1b_s n2 1.087216e-13
c1 c1 g 1.712652e-15
r1g c1 c1_g 7.149960e+04
c1g c1_g g 1.629297e-17
r2a n2 2a_m 6.878409e-02
l2a 2a_m 2a_s 4.232759e-12
r2as 2a_s c2 1.206573e-01
l2as 2a_s c2 1.087216e-13
r2b c2 2b_m 6.878409e-02
l2b 2b_m 2b_s 4.232759e-12
r2bs 2b_s n3 1.206573e-01
l2bs 2b_s n3 1.087216e-13
c2 c2 g 1.712652e-15
r2g c2 c2_g 7.149960e+04
c2g c2_g g 1.629297e-17
r3a n3 3a_m 6.878409e-02
l3a 3a_m 3a_s 4.232759e-12
r3as 3a_s c3 1.206573e-01
l3as 3a_s c3 1.087216e-13
r3b c3 3b_m 6.878409e-02
l3b 3b_m 3b_s 4.232759e-12
r3bs 3b_s n4 1.206573e-01
l3bs 3b_s n4 1.087216e-13
c3 c3 g 1.712652e-15
r3g c3 c3_g 7.149960e+04
c3g c3_g g 1.629297e-17
r4a n4 4a_m 6.878409e-02
l4a 4a_m 4a_s 4.232759e-12
r4as 4a_s c4 1.206573e-01
l4as 4a_s c4 1.087216e-13
r4b c4 4b_m 6.878409e-02
l4b 4b_m 4b_s 4.232759e-12
r4bs 4b_s n5 1.206573e-01
l4bs 4b_s n5 1.087216e-13
c4 c4 g 1.712652e-15
r4g c4 c4_g 7.149960e+04
c4g c4_g g 1.629297e-17
r5a n5 5a_m 6.878409e-02
l5a 5a_m 5a_s 4.232759e-12
r5as 5a_s c5 1.206573e-01
l5as 5a_s c5 1.087216e-13
r5b c5 5b_m 6.878409e-02
l5b 5b_m 5b_s 4.232759e-12
r5bs 5b_s n6 1.206573e-01
l5bs 5b_s n6 1.087216e-13
c5 c5 g 1.712652e-15
r5g c5 c5_g 7.149960e+04
c5g c5_g g 1.629297e-17
r6a n6 6a_m 6.878409e-02
l6a 6a_m 6a_s 4.232759e-12
r6as 6a_s c6 1.206573e-01
l6as 6a_s c6 1.087216e-13
r6b c6 6b_m 6.878409e-02
l6b 6b_m 6b_s 4.232759e-12
r6bs 6b_s b 1.206573e-01
l6bs 6b_s b 1.087216e-13
c6 c6 g 1.712652e-15
r6g c6 c6_g 7.149960e+04
c6g c6_g g 1.629297e-17
.ends

.subckt wilkinson_z50_f140_u1 a b g
* 6.380 um x 19.140 um, 2 sections; R, L, G and C fitted within 0.76, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 3.332183e-02
l0a 0a_m 0a_s 2.050522e-12
r0as 0a_s c0 5.845133e-02
l0as 0a_s c0 5.266919e-14
r0b c0 0b_m 3.332183e-02
l0b 0b_m 0b_s 2.050522e-12
r0bs 0b_s n1 5.845133e-02
l0bs 0b_s n1 5.266919e-14
c0 c0 g 8.296788e-16
r0g c0 c0_g 1.475920e+05
c0g c0_g g 7.892981e-18
r1a n1 1a_m 3.332183e-02
l1a 1a_m 1a_s 2.050522e-12
r1as 1a_s c1 5.845133e-02
l1as 1a_s c1 5.266919e-14
r1b c1 1b_m 3.332183e-02
l1b 1b_m 1b_s 2.050522e-12
r1bs 1b_s b 5.845133e-02
l1bs 1b_s b 5.266919e-14
c1 c1 g 8.296788e-16
r1g c1 c1_g 1.475920e+05
c1g c1_g g 7.892981e-18
.ends

.subckt wilkinson_z50_f140_u2 a b g
* 6.380 um x 131.950 um, 7 sections; R, L, G and C fitted within 0.76, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 6.563391e-02
l0a 0a_m 0a_s 4.038906e-12
r0as 0a_s c0 1.151314e-01
l0as 0a_s c0 1.037423e-13
r0b c0 0b_m 6.563391e-02
l0b 0b_m 0b_s 4.038906e-12
r0bs 0b_s n1 1.151314e-01
l0bs 0b_s n1 1.037423e-13
c0 c0 g 1.634216e-15
r0g c0 c0_g 7.493131e+04
c0g c0_g g 1.554678e-17
r1a n1 1a_m 6.563391e-02
l1a 1a_m 1a_s 4.038906e-12
r1as 1a_s c1 1.151314e-01
l1as 1a_s c1 1.037423e-13
r1b c1 1b_m 6.563391e-02
l1b 1b_m 1b_s 4.038906e-12
r1bs 1b_s n2 1.151314e-01
l1bs 1b_s n2 1.037423e-13
c1 c1 g 1.634216e-15
r1g c1 c1_g 7.493131e+04
c1g c1_g g 1.554678e-17
r2a n2 2a_m 6.563391e-02
l2a 2a_m 2a_s 4.038906e-12
r2as 2a_s c2 1.151314e-01
l2as 2a_s c2 1.037423e-13
r2b c2 2b_m 6.563391e-02
l2b 2b_m 2b_s 4.038906e-12
r2bs 2b_s n3 1.151314e-01
l2bs 2b_s n3 1.037423e-13
c2 c2 g 1.634216e-15
r2g c2 c2_g 7.493131e+04
c2g c2_g g 1.554678e-17
r3a n3 3a_m 6.563391e-02
l3a 3a_m 3a_s 4.038906e-12
r3as 3a_s c3 1.151314e-01
l3as 3a_s c3 1.037423e-13
r3b c3 3b_m 6.563391e-02
l3b 3b_m 3b_s 4.038906e-12
r3bs 3b_s n4 1.151314e-01
l3bs 3b_s n4 1.037423e-13
c3 c3 g 1.634216e-15
r3g c3 c3_g 7.493131e+04
c3g c3_g g 1.554678e-17
r4a n4 4a_m 6.563391e-02
l4a 4a_m 4a_s 4.038906e-12
r4as 4a_s c4 1.151314e-01
l4as 4a_s c4 1.037423e-13
r4b c4 4b_m 6.563391e-02
l4b 4b_m 4b_s 4.038906e-12
r4bs 4b_s n5 1.151314e-01
l4bs 4b_s n5 1.037423e-13
c4 c4 g 1.634216e-15
r4g c4 c4_g 7.493131e+04
c4g c4_g g 1.554678e-17
r5a n5 5a_m 6.563391e-02
l5a 5a_m 5a_s 4.038906e-12
r5as 5a_s c5 1.151314e-01
l5as 5a_s c5 1.037423e-13
r5b c5 5b_m 6.563391e-02
l5b 5b_m 5b_s 4.038906e-12
r5bs 5b_s n6 1.151314e-01
l5bs 5b_s n6 1.037423e-13
c5 c5 g 1.634216e-15
r5g c5 c5_g 7.493131e+04
c5g c5_g g 1.554678e-17
r6a n6 6a_m 6.563391e-02
l6a 6a_m 6a_s 4.038906e-12
r6as 6a_s c6 1.151314e-01
l6as 6a_s c6 1.037423e-13
r6b c6 6b_m 6.563391e-02
l6b 6b_m 6b_s 4.038906e-12
r6bs 6b_s b 1.151314e-01
l6bs 6b_s b 1.037423e-13
c6 c6 g 1.634216e-15
r6g c6 c6_g 7.493131e+04
c6g c6_g g 1.554678e-17
.ends

.subckt wilkinson_z50_f140_u3 a b g
* 6.380 um x 6.380 um, 2 sections; R, L, G and C fitted within 0.76, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 1.110728e-02
l0a 0a_m 0a_s 6.835072e-13
r0as 0a_s c0 1.948378e-02
l0as 0a_s c0 1.755640e-14
r0b c0 0b_m 1.110728e-02
l0b 0b_m 0b_s 6.835072e-13
r0bs 0b_s n1 1.948378e-02
l0bs 0b_s n1 1.755640e-14
c0 c0 g 2.765596e-16
r0g c0 c0_g 4.427759e+05
c0g c0_g g 2.630994e-18
r1a n1 1a_m 1.110728e-02
l1a 1a_m 1a_s 6.835072e-13
r1as 1a_s c1 1.948378e-02
l1as 1a_s c1 1.755640e-14
r1b c1 1b_m 1.110728e-02
l1b 1b_m 1b_s 6.835072e-13
r1bs 1b_s b 1.948378e-02
l1bs 1b_s b 1.755640e-14
c1 c1 g 2.765596e-16
r1g c1 c1_g 4.427759e+05
c1g c1_g g 2.630994e-18
.ends

.subckt wilkinson_z50_f140_l0 a b g
* 6.380 um x 138.283 um, 7 sections; R, L, G and C fitted within 0.76, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 6.878409e-02
l0a 0a_m 0a_s 4.232759e-12
r0as 0a_s c0 1.206573e-01
l0as 0a_s c0 1.087216e-13
r0b c0 0b_m 6.878409e-02
l0b 0b_m 0b_s 4.232759e-12
r0bs 0b_s n1 1.206573e-01
l0bs 0b_s n1 1.087216e-13
c0 c0 g 1.712652e-15
r0g c0 c0_g 7.149960e+04
c0g c0_g g 1.629297e-17
r1a n1 1a_m 6.878409e-02
l1a 1a_m 1a_s 4.232759e-12
r1as 1a_s c1 1.206573e-01
l1as 1a_s c1 1.087216e-13
r1b c1 1b_m 6.878409e-02
l1b 1b_m 1b_s 4.232759e-12
r1bs 1b_s n2 1.206573e-01
l1bs 1b_s n2 1.087216e-13
c1 c1 g 1.712652e-15
r1g c1 c1_g 7.149960e+04
c1g c1_g g 1.629297e-17
r2a n2 2a_m 6.878409e-02
l2a 2a_m 2a_s 4.232759e-12
r2as 2a_s c2 1.206573e-01
l2as 2a_s c2 1.087216e-13
r2b c2 2b_m 6.878409e-02
l2b 2b_m 2b_s 4.232759e-12
r2bs 2b_s n3 1.206573e-01
l2bs 2b_s n3 1.087216e-13
c2 c2 g 1.712652e-15
r2g c2 c2_g 7.149960e+04
c2g c2_g g 1.629297e-17
r3a n3 3a_m 6.878409e-02
l3a 3a_m 3a_s 4.232759e-12
r3as 3a_s c3 1.206573e-01
l3as 3a_s c3 1.087216e-13
r3b c3 3b_m 6.878409e-02
l3b 3b_m 3b_s 4.232759e-12
r3bs 3b_s n4 1.206573e-01
l3bs 3b_s n4 1.087216e-13
c3 c3 g 1.712652e-15
r3g c3 c3_g 7.149960e+04
c3g c3_g g 1.629297e-17
r4a n4 4a_m 6.878409e-02
l4a 4a_m 4a_s 4.232759e-12
r4as 4a_s c4 1.206573e-01
l4as 4a_s c4 1.087216e-13
r4b c4 4b_m 6.878409e-02
l4b 4b_m 4b_s 4.232759e-12
r4bs 4b_s n5 1.206573e-01
l4bs 4b_s n5 1.087216e-13
c4 c4 g 1.712652e-15
r4g c4 c4_g 7.149960e+04
c4g c4_g g 1.629297e-17
r5a n5 5a_m 6.878409e-02
l5a 5a_m 5a_s 4.232759e-12
r5as 5a_s c5 1.206573e-01
l5as 5a_s c5 1.087216e-13
r5b c5 5b_m 6.878409e-02
l5b 5b_m 5b_s 4.232759e-12
r5bs 5b_s n6 1.206573e-01
l5bs 5b_s n6 1.087216e-13
c5 c5 g 1.712652e-15
r5g c5 c5_g 7.149960e+04
c5g c5_g g 1.629297e-17
r6a n6 6a_m 6.878409e-02
l6a 6a_m 6a_s 4.232759e-12
r6as 6a_s c6 1.206573e-01
l6as 6a_s c6 1.087216e-13
r6b c6 6b_m 6.878409e-02
l6b 6b_m 6b_s 4.232759e-12
r6bs 6b_s b 1.206573e-01
l6bs 6b_s b 1.087216e-13
c6 c6 g 1.712652e-15
r6g c6 c6_g 7.149960e+04
c6g c6_g g 1.629297e-17
.ends

.subckt wilkinson_z50_f140_l1 a b g
* 6.380 um x 19.140 um, 2 sections; R, L, G and C fitted within 0.76, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 3.332183e-02
l0a 0a_m 0a_s 2.050522e-12
r0as 0a_s c0 5.845133e-02
l0as 0a_s c0 5.266919e-14
r0b c0 0b_m 3.332183e-02
l0b 0b_m 0b_s 2.050522e-12
r0bs 0b_s n1 5.845133e-02
l0bs 0b_s n1 5.266919e-14
c0 c0 g 8.296788e-16
r0g c0 c0_g 1.475920e+05
c0g c0_g g 7.892981e-18
r1a n1 1a_m 3.332183e-02
l1a 1a_m 1a_s 2.050522e-12
r1as 1a_s c1 5.845133e-02
l1as 1a_s c1 5.266919e-14
r1b c1 1b_m 3.332183e-02
l1b 1b_m 1b_s 2.050522e-12
r1bs 1b_s b 5.845133e-02
l1bs 1b_s b 5.266919e-14
c1 c1 g 8.296788e-16
r1g c1 c1_g 1.475920e+05
c1g c1_g g 7.892981e-18
.ends

.subckt wilkinson_z50_f140_l2 a b g
* 6.380 um x 131.950 um, 7 sections; R, L, G and C fitted within 0.76, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 6.563391e-02
l0a 0a_m 0a_s 4.038906e-12
r0as 0a_s c0 1.151314e-01
l0as 0a_s c0 1.037423e-13
r0b c0 0b_m 6.563391e-02
l0b 0b_m 0b_s 4.038906e-12
r0bs 0b_s n1 1.151314e-01
l0bs 0b_s n1 1.037423e-13
c0 c0 g 1.634216e-15
r0g c0 c0_g 7.493131e+04
c0g c0_g g 1.554678e-17
r1a n1 1a_m 6.563391e-02
l1a 1a_m 1a_s 4.038906e-12
r1as 1a_s c1 1.151314e-01
l1as 1a_s c1 1.037423e-13
r1b c1 1b_m 6.563391e-02
l1b 1b_m 1b_s 4.038906e-12
r1bs 1b_s n2 1.151314e-01
l1bs 1b_s n2 1.037423e-13
c1 c1 g 1.634216e-15
r1g c1 c1_g 7.493131e+04
c1g c1_g g 1.554678e-17
r2a n2 2a_m 6.563391e-02
l2a 2a_m 2a_s 4.038906e-12
r2as 2a_s c2 1.151314e-01
l2as 2a_s c2 1.037423e-13
r2b c2 2b_m 6.563391e-02
l2b 2b_m 2b_s 4.038906e-12
r2bs 2b_s n3 1.151314e-01
l2bs 2b_s n3 1.037423e-13
c2 c2 g 1.634216e-15
r2g c2 c2_g 7.493131e+04
c2g c2_g g 1.554678e-17
r3a n3 3a_m 6.563391e-02
l3a 3a_m 3a_s 4.038906e-12
r3as 3a_s c3 1.151314e-01
l3as 3a_s c3 1.037423e-13
r3b c3 3b_m 6.563391e-02
l3b 3b_m 3b_s 4.038906e-12
r3bs 3b_s n4 1.151314e-01
l3bs 3b_s n4 1.037423e-13
c3 c3 g 1.634216e-15
r3g c3 c3_g 7.493131e+04
c3g c3_g g 1.554678e-17
r4a n4 4a_m 6.563391e-02
l4a 4a_m 4a_s 4.038906e-12
r4as 4a_s c4 1.151314e-01
l4as 4a_s c4 1.037423e-13
r4b c4 4b_m 6.563391e-02
l4b 4b_m 4b_s 4.038906e-12
r4bs 4b_s n5 1.151314e-01
l4bs 4b_s n5 1.037423e-13
c4 c4 g 1.634216e-15
r4g c4 c4_g 7.493131e+04
c4g c4_g g 1.554678e-17
r5a n5 5a_m 6.563391e-02
l5a 5a_m 5a_s 4.038906e-12
r5as 5a_s c5 1.151314e-01
l5as 5a_s c5 1.037423e-13
r5b c5 5b_m 6.563391e-02
l5b 5b_m 5b_s 4.038906e-12
r5bs 5b_s n6 1.151314e-01
l5bs 5b_s n6 1.037423e-13
c5 c5 g 1.634216e-15
r5g c5 c5_g 7.493131e+04
c5g c5_g g 1.554678e-17
r6a n6 6a_m 6.563391e-02
l6a 6a_m 6a_s 4.038906e-12
r6as 6a_s c6 1.151314e-01
l6as 6a_s c6 1.037423e-13
r6b c6 6b_m 6.563391e-02
l6b 6b_m 6b_s 4.038906e-12
r6bs 6b_s b 1.151314e-01
l6bs 6b_s b 1.037423e-13
c6 c6 g 1.634216e-15
r6g c6 c6_g 7.493131e+04
c6g c6_g g 1.554678e-17
.ends

.subckt wilkinson_z50_f140_l3 a b g
* 6.380 um x 6.380 um, 2 sections; R, L, G and C fitted within 0.76, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 1.110728e-02
l0a 0a_m 0a_s 6.835072e-13
r0as 0a_s c0 1.948378e-02
l0as 0a_s c0 1.755640e-14
r0b c0 0b_m 1.110728e-02
l0b 0b_m 0b_s 6.835072e-13
r0bs 0b_s n1 1.948378e-02
l0bs 0b_s n1 1.755640e-14
c0 c0 g 2.765596e-16
r0g c0 c0_g 4.427759e+05
c0g c0_g g 2.630994e-18
r1a n1 1a_m 1.110728e-02
l1a 1a_m 1a_s 6.835072e-13
r1as 1a_s c1 1.948378e-02
l1as 1a_s c1 1.755640e-14
r1b c1 1b_m 1.110728e-02
l1b 1b_m 1b_s 6.835072e-13
r1bs 1b_s b 1.948378e-02
l1bs 1b_s b 1.755640e-14
c1 c1 g 2.765596e-16
r1g c1 c1_g 4.427759e+05
c1g c1_g g 2.630994e-18
.ends

.subckt wilkinson_z50_f140_riso_model a b gnd
* 1 rppd of w 3.39 um and l 1 um; 100.113 ohm with the stacks, by the kit's formula and the ITF's via resistance; stacks as bars
rstack_a a ma 1.5194e+00
lstack_a ma ha 3.6114e-12
rstack_b b mb 1.5194e+00
lstack_b mb hb 3.6114e-12
xr1 ha hb gnd rppd w=3.39u l=1u b=0
.ends

.subckt wilkinson_z50_f140_model p1 p2 p3 g
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
* the tee's turns ratios of 0.9987 are taken as 1 and its susceptance as a capacitance at 140 GHz
xfeed p1 j g wilkinson_z50_f140_feed
cjunction j g 9.542192e-17
xu0 j u1 g wilkinson_z50_f140_u0
lubend1a u1 ubend1m -4.739092e-13
cubend1 ubend1m g 2.919747e-16
lubend1b ubend1m u2 -4.739092e-13
xu1 u2 u3 g wilkinson_z50_f140_u1
lubend2a u3 ubend2m -4.739092e-13
cubend2 ubend2m g 2.919747e-16
lubend2b ubend2m u4 -4.739092e-13
xu2 u4 u5 g wilkinson_z50_f140_u2
lubend3a u5 ubend3m -4.739092e-13
cubend3 ubend3m g 2.919747e-16
lubend3b ubend3m u6 -4.739092e-13
xu3 u6 p2 g wilkinson_z50_f140_u3
xl0 j l1 g wilkinson_z50_f140_l0
llbend1a l1 lbend1m -4.739092e-13
clbend1 lbend1m g 2.919747e-16
llbend1b lbend1m l2 -4.739092e-13
xl1 l2 l3 g wilkinson_z50_f140_l1
llbend2a l3 lbend2m -4.739092e-13
clbend2 lbend2m g 2.919747e-16
llbend2b lbend2m l4 -4.739092e-13
xl2 l4 l5 g wilkinson_z50_f140_l2
llbend3a l5 lbend3m -4.739092e-13
clbend3 lbend3m g 2.919747e-16
llbend3b lbend3m l6 -4.739092e-13
xl3 l6 p3 g wilkinson_z50_f140_l3
xisolation lbend3m ubend3m g wilkinson_z50_f140_riso_model
.ends

.subckt chain_lines rf_in tap1 tap2 tap3 tap4 out1 out2 out3 out4 combined gnd
xtransformer rf_in tap1 gnd chain_transformer
xdelay1 tap1 tap2 gnd chain_delay
xdelay2 tap2 tap3 gnd chain_delay
xdelay3 tap3 tap4 gnd chain_delay
xwamp_line1 out1 combine1 gnd chain_wamp_line
xwamp_line2 out2 combine2 gnd chain_wamp_line
xwamp_line3 out3 combine3 gnd chain_wamp_line
xwamp_line4 out4 combine4 gnd chain_wamp_line
xpair12_line pair12 pair12_end gnd chain_tree_line
xpair34_line pair34 pair34_end gnd chain_tree_line
xcombine12 pair12 combine1 combine2 gnd wilkinson_z50_f140_model
xcombine34 pair34 combine3 combine4 gnd wilkinson_z50_f140_model
xcombine combined pair12_end pair34_end gnd wilkinson_z50_f140_model
.ends
