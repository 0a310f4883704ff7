wamp_sp_tap2: weighting amplifier 2 as a two-port from its tap to its combiner port
* written by runtap.benches.decks from runtap.design; edit those, not this file
.param lead=1
vsupply supply 0 {vdd}
rlead supply lead_end {lead ? 0.5 : 1u}
llead lead_end vcc {lead ? 1n : 1f}
* estimated vcc routing to the amplifiers
.subckt chain_rail_feed a b g
* 20.000 um x 500.000 um, 28 sections; R, L, G and C fitted within 1.34, 0.08, 5.69, 0.22 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 4.201488e-02
l0a 0a_m 0a_s 1.628112e-12
r0as 0a_s c0 6.905874e-02
l0as 0a_s c0 6.602459e-14
r0b c0 0b_m 4.201488e-02
l0b 0b_m 0b_s 1.628112e-12
r0bs 0b_s n1 6.905874e-02
l0bs 0b_s n1 6.602459e-14
c0 c0 g 4.536233e-15
r0g c0 c0_g 2.492885e+04
c0g c0_g g 4.672389e-17
r1a n1 1a_m 4.201488e-02
l1a 1a_m 1a_s 1.628112e-12
r1as 1a_s c1 6.905874e-02
l1as 1a_s c1 6.602459e-14
r1b c1 1b_m 4.201488e-02
l1b 1b_m 1b_s 1.628112e-12
r1bs 1b_s n2 6.905874e-02
l1bs 1b_s n2 6.602459e-14
c1 c1 g 4.536233e-15
r1g c1 c1_g 2.492885e+04
c1g c1_g g 4.672389e-17
r2a n2 2a_m 4.201488e-02
l2a 2a_m 2a_s 1.628112e-12
r2as 2a_s c2 6.905874e-02
l2as 2a_s c2 6.602459e-14
r2b c2 2b_m 4.201488e-02
l2b 2b_m 2b_s 1.628112e-12
r2bs 2b_s n3 6.905874e-02
l2bs 2b_s n3 6.602459e-14
c2 c2 g 4.536233e-15
r2g c2 c2_g 2.492885e+04
c2g c2_g g 4.672389e-17
r3a n3 3a_m 4.201488e-02
l3a 3a_m 3a_s 1.628112e-12
r3as 3a_s c3 6.905874e-02
l3as 3a_s c3 6.602459e-14
r3b c3 3b_m 4.201488e-02
l3b 3b_m 3b_s 1.628112e-12
r3bs 3b_s n4 6.905874e-02
l3bs 3b_s n4 6.602459e-14
c3 c3 g 4.536233e-15
r3g c3 c3_g 2.492885e+04
c3g c3_g g 4.672389e-17
r4a n4 4a_m 4.201488e-02
l4a 4a_m 4a_s 1.628112e-12
r4as 4a_s c4 6.905874e-02
l4as 4a_s c4 6.602459e-14
r4b c4 4b_m 4.201488e-02
l4b 4b_m 4b_s 1.628112e-12
r4bs 4b_s n5 6.905874e-02
l4bs 4b_s n5 6.602459e-14
c4 c4 g 4.536233e-15
r4g c4 c4_g 2.492885e+04
c4g c4_g g 4.672389e-17
r5a n5 5a_m 4.201488e-02
l5a 5a_m 5a_s 1.628112e-12
r5as 5a_s c5 6.905874e-02
l5as 5a_s c5 6.602459e-14
r5b c5 5b_m 4.201488e-02
l5b 5b_m 5b_s 1.628112e-12
r5bs 5b_s n6 6.905874e-02
l5bs 5b_s n6 6.602459e-14
c5 c5 g 4.536233e-15
r5g c5 c5_g 2.492885e+04
c5g c5_g g 4.672389e-17
r6a n6 6a_m 4.201488e-02
l6a 6a_m 6a_s 1.628112e-12
r6as 6a_s c6 6.905874e-02
l6as 6a_s c6 6.602459e-14
r6b c6 6b_m 4.201488e-02
l6b 6b_m 6b_s 1.628112e-12
r6bs 6b_s n7 6.905874e-02
l6bs 6b_s n7 6.602459e-14
c6 c6 g 4.536233e-15
r6g c6 c6_g 2.492885e+04
c6g c6_g g 4.672389e-17
r7a n7 7a_m 4.201488e-02
l7a 7a_m 7a_s 1.628112e-12
r7as 7a_s c7 6.905874e-02
l7as 7a_s c7 6.602459e-14
r7b c7 7b_m 4.201488e-02
l7b 7b_m 7b_s 1.628112e-12
r7bs 7b_s n8 6.905874e-02
l7bs 7b_s n8 6.602459e-14
c7 c7 g 4.536233e-15
r7g c7 c7_g 2.492885e+04
c7g c7_g g 4.672389e-17
r8a n8 8a_m 4.201488e-02
l8a 8a_m 8a_s 1.628112e-12
r8as 8a_s c8 6.905874e-02
l8as 8a_s c8 6.602459e-14
r8b c8 8b_m 4.201488e-02
l8b 8b_m 8b_s 1.628112e-12
r8bs 8b_s n9 6.905874e-02
l8bs 8b_s n9 6.602459e-14
c8 c8 g 4.536233e-15
r8g c8 c8_g 2.492885e+04
c8g c8_g g 4.672389e-17
r9a n9 9a_m 4.201488e-02
l9a 9a_m 9a_s 1.628112e-12
r9as 9a_s c9 6.905874e-02
l9as 9a_s c9 6.602459e-14
r9b c9 9b_m 4.201488e-02
l9b 9b_m 9b_s 1.628112e-12
r9bs 9b_s n10 6.905874e-02
l9bs 9b_s n10 6.602459e-14
c9 c9 g 4.536233e-15
r9g c9 c9_g 2.492885e+04
c9g c9_g g 4.672389e-17
r10a n10 10a_m 4.201488e-02
l10a 10a_m 10a_s 1.628112e-12
r10as 10a_s c10 6.905874e-02
l10as 10a_s c10 6.602459e-14
r10b c10 10b_m 4.201488e-02
l10b 10b_m 10b_s 1.628112e-12
r10bs 10b_s n11 6.905874e-02
l10bs 10b_s n11 6.602459e-14
c10 c10 g 4.536233e-15
r10g c10 c10_g 2.492885e+04
c10g c10_g g 4.672389e-17
r11a n11 11a_m 4.201488e-02
l11a 11a_m 11a_s 1.628112e-12
r11as 11a_s c11 6.905874e-02
l11as 11a_s c11 6.602459e-14
r11b c11 11b_m 4.201488e-02
l11b 11b_m 11b_s 1.628112e-12
r11bs 11b_s n12 6.905874e-02
l11bs 11b_s n12 6.602459e-14
c11 c11 g 4.536233e-15
r11g c11 c11_g 2.492885e+04
c11g c11_g g 4.672389e-17
r12a n12 12a_m 4.201488e-02
l12a 12a_m 12a_s 1.628112e-12
r12as 12a_s c12 6.905874e-02
l12as 12a_s c12 6.602459e-14
r12b c12 12b_m 4.201488e-02
l12b 12b_m 12b_s 1.628112e-12
r12bs 12b_s n13 6.905874e-02
l12bs 12b_s n13 6.602459e-14
c12 c12 g 4.536233e-15
r12g c12 c12_g 2.492885e+04
c12g c12_g g 4.672389e-17
r13a n13 13a_m 4.201488e-02
l13a 13a_m 13a_s 1.628112e-12
r13as 13a_s c13 6.905874e-02
l13as 13a_s c13 6.602459e-14
r13b c13 13b_m 4.201488e-02
l13b 13b_m 13b_s 1.628112e-12
r13bs 13b_s n14 6.905874e-02
l13bs 13b_s n14 6.602459e-14
c13 c13 g 4.536233e-15
r13g c13 c13_g 2.492885e+04
c13g c13_g g 4.672389e-17
r14a n14 14a_m 4.201488e-02
l14a 14a_m 14a_s 1.628112e-12
r14as 14a_s c14 6.905874e-02
l14as 14a_s c14 6.602459e-14
r14b c14 14b_m 4.201488e-02
l14b 14b_m 14b_s 1.628112e-12
r14bs 14b_s n15 6.905874e-02
l14bs 14b_s n15 6.602459e-14
c14 c14 g 4.536233e-15
r14g c14 c14_g 2.492885e+04
c14g c14_g g 4.672389e-17
r15a n15 15a_m 4.201488e-02
l15a 15a_m 15a_s 1.628112e-12
r15as 15a_s c15 6.905874e-02
l15as 15a_s c15 6.602459e-14
r15b c15 15b_m 4.201488e-02
l15b 15b_m 15b_s 1.628112e-12
r15bs 15b_s n16 6.905874e-02
l15bs 15b_s n16 6.602459e-14
c15 c15 g 4.536233e-15
r15g c15 c15_g 2.492885e+04
c15g c15_g g 4.672389e-17
r16a n16 16a_m 4.201488e-02
l16a 16a_m 16a_s 1.628112e-12
r16as 16a_s c16 6.905874e-02
l16as 16a_s c16 6.602459e-14
r16b c16 16b_m 4.201488e-02
l16b 16b_m 16b_s 1.628112e-12
r16bs 16b_s n17 6.905874e-02
l16bs 16b_s n17 6.602459e-14
c16 c16 g 4.536233e-15
r16g c16 c16_g 2.492885e+04
c16g c16_g g 4.672389e-17
r17a n17 17a_m 4.201488e-02
l17a 17a_m 17a_s 1.628112e-12
r17as 17a_s c17 6.905874e-02
l17as 17a_s c17 6.602459e-14
r17b c17 17b_m 4.201488e-02
l17b 17b_m 17b_s 1.628112e-12
r17bs 17b_s n18 6.905874e-02
l17bs 17b_s n18 6.602459e-14
c17 c17 g 4.536233e-15
r17g c17 c17_g 2.492885e+04
c17g c17_g g 4.672389e-17
r18a n18 18a_m 4.201488e-02
l18a 18a_m 18a_s 1.628112e-12
r18as 18a_s c18 6.905874e-02
l18as 18a_s c18 6.602459e-14
r18b c18 18b_m 4.201488e-02
l18b 18b_m 18b_s 1.628112e-12
r18bs 18b_s n19 6.905874e-02
l18bs 18b_s n19 6.602459e-14
c18 c18 g 4.536233e-15
r18g c18 c18_g 2.492885e+04
c18g c18_g g 4.672389e-17
r19a n19 19a_m 4.201488e-02
l19a 19a_m 19a_s 1.628112e-12
r19as 19a_s c19 6.905874e-02
l19as 19a_s c19 6.602459e-14
r19b c19 19b_m 4.201488e-02
l19b 19b_m 19b_s 1.628112e-12
r19bs 19b_s n20 6.905874e-02
l19bs 19b_s n20 6.602459e-14
c19 c19 g 4.536233e-15
r19g c19 c19_g 2.492885e+04
c19g c19_g g 4.672389e-17
r20a n20 20a_m 4.201488e-02
l20a 20a_m 20a_s 1.628112e-12
r20as 20a_s c20 6.905874e-02
l20as 20a_s c20 6.602459e-14
r20b c20 20b_m 4.201488e-02
l20b 20b_m 20b_s 1.628112e-12
r20bs 20b_s n21 6.905874e-02
l20bs 20b_s n21 6.602459e-14
c20 c20 g 4.536233e-15
r20g c20 c20_g 2.492885e+04
c20g c20_g g 4.672389e-17
r21a n21 21a_m 4.201488e-02
l21a 21a_m 21a_s 1.628112e-12
r21as 21a_s c21 6.905874e-02
l21as 21a_s c21 6.602459e-14
r21b c21 21b_m 4.201488e-02
l21b 21b_m 21b_s 1.628112e-12
r21bs 21b_s n22 6.905874e-02
l21bs 21b_s n22 6.602459e-14
c21 c21 g 4.536233e-15
r21g c21 c21_g 2.492885e+04
c21g c21_g g 4.672389e-17
r22a n22 22a_m 4.201488e-02
l22a 22a_m 22a_s 1.628112e-12
r22as 22a_s c22 6.905874e-02
l22as 22a_s c22 6.602459e-14
r22b c22 22b_m 4.201488e-02
l22b 22b_m 22b_s 1.628112e-12
r22bs 22b_s n23 6.905874e-02
l22bs 22b_s n23 6.602459e-14
c22 c22 g 4.536233e-15
r22g c22 c22_g 2.492885e+04
c22g c22_g g 4.672389e-17
r23a n23 23a_m 4.201488e-02
l23a 23a_m 23a_s 1.628112e-12
r23as 23a_s c23 6.905874e-02
l23as 23a_s c23 6.602459e-14
r23b c23 23b_m 4.201488e-02
l23b 23b_m 23b_s 1.628112e-12
r23bs 23b_s n24 6.905874e-02
l23bs 23b_s n24 6.602459e-14
c23 c23 g 4.536233e-15
r23g c23 c23_g 2.492885e+04
c23g c23_g g 4.672389e-17
r24a n24 24a_m 4.201488e-02
l24a 24a_m 24a_s 1.628112e-12
r24as 24a_s c24 6.905874e-02
l24as 24a_s c24 6.602459e-14
r24b c24 24b_m 4.201488e-02
l24b 24b_m 24b_s 1.628112e-12
r24bs 24b_s n25 6.905874e-02
l24bs 24b_s n25 6.602459e-14
c24 c24 g 4.536233e-15
r24g c24 c24_g 2.492885e+04
c24g c24_g g 4.672389e-17
r25a n25 25a_m 4.201488e-02
l25a 25a_m 25a_s 1.628112e-12
r25as 25a_s c25 6.905874e-02
l25as 25a_s c25 6.602459e-14
r25b c25 25b_m 4.201488e-02
l25b 25b_m 25b_s 1.628112e-12
r25bs 25b_s n26 6.905874e-02
l25bs 25b_s n26 6.602459e-14
c25 c25 g 4.536233e-15
r25g c25 c25_g 2.492885e+04
c25g c25_g g 4.672389e-17
r26a n26 26a_m 4.201488e-02
l26a 26a_m 26a_s 1.628112e-12
r26as 26a_s c26 6.905874e-02
l26as 26a_s c26 6.602459e-14
r26b c26 26b_m 4.201488e-02
l26b 26b_m 26b_s 1.628112e-12
r26bs 26b_s n27 6.905874e-02
l26bs 26b_s n27 6.602459e-14
c26 c26 g 4.536233e-15
r26g c26 c26_g 2.492885e+04
c26g c26_g g 4.672389e-17
r27a n27 27a_m 4.201488e-02
l27a 27a_m 27a_s 1.628112e-12
r27as 27a_s c27 6.905874e-02
l27as 27a_s c27 6.602459e-14
r27b c27 27b_m 4.201488e-02
l27b 27b_m 27b_s 1.628112e-12
r27bs 27b_s b 6.905874e-02
l27bs 27b_s b 6.602459e-14
c27 c27 g 4.536233e-15
r27g c27 c27_g 2.492885e+04
c27g c27_g g 4.672389e-17
.ends

.subckt chain_rail a b g
* 20.000 um x 300.000 um, 17 sections; R, L, G and C fitted within 1.34, 0.08, 5.69, 0.22 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 4.152059e-02
l0a 0a_m 0a_s 1.608958e-12
r0as 0a_s c0 6.824628e-02
l0as 0a_s c0 6.524783e-14
r0b c0 0b_m 4.152059e-02
l0b 0b_m 0b_s 1.608958e-12
r0bs 0b_s n1 6.824628e-02
l0bs 0b_s n1 6.524783e-14
c0 c0 g 4.482865e-15
r0g c0 c0_g 2.522562e+04
c0g c0_g g 4.617420e-17
r1a n1 1a_m 4.152059e-02
l1a 1a_m 1a_s 1.608958e-12
r1as 1a_s c1 6.824628e-02
l1as 1a_s c1 6.524783e-14
r1b c1 1b_m 4.152059e-02
l1b 1b_m 1b_s 1.608958e-12
r1bs 1b_s n2 6.824628e-02
l1bs 1b_s n2 6.524783e-14
c1 c1 g 4.482865e-15
r1g c1 c1_g 2.522562e+04
c1g c1_g g 4.617420e-17
r2a n2 2a_m 4.152059e-02
l2a 2a_m 2a_s 1.608958e-12
r2as 2a_s c2 6.824628e-02
l2as 2a_s c2 6.524783e-14
r2b c2 2b_m 4.152059e-02
l2b 2b_m 2b_s 1.608958e-12
r2bs 2b_s n3 6.824628e-02
l2bs 2b_s n3 6.524783e-14
c2 c2 g 4.482865e-15
r2g c2 c2_g 2.522562e+04
c2g c2_g g 4.617420e-17
r3a n3 3a_m 4.152059e-02
l3a 3a_m 3a_s 1.608958e-12
r3as 3a_s c3 6.824628e-02
l3as 3a_s c3 6.524783e-14
r3b c3 3b_m 4.152059e-02
l3b 3b_m 3b_s 1.608958e-12
r3bs 3b_s n4 6.824628e-02
l3bs 3b_s n4 6.524783e-14
c3 c3 g 4.482865e-15
r3g c3 c3_g 2.522562e+04
c3g c3_g g 4.617420e-17
r4a n4 4a_m 4.152059e-02
l4a 4a_m 4a_s 1.608958e-12
r4as 4a_s c4 6.824628e-02
l4as 4a_s c4 6.524783e-14
r4b c4 4b_m 4.152059e-02
l4b 4b_m 4b_s 1.608958e-12
r4bs 4b_s n5 6.824628e-02
l4bs 4b_s n5 6.524783e-14
c4 c4 g 4.482865e-15
r4g c4 c4_g 2.522562e+04
c4g c4_g g 4.617420e-17
r5a n5 5a_m 4.152059e-02
l5a 5a_m 5a_s 1.608958e-12
r5as 5a_s c5 6.824628e-02
l5as 5a_s c5 6.524783e-14
r5b c5 5b_m 4.152059e-02
l5b 5b_m 5b_s 1.608958e-12
r5bs 5b_s n6 6.824628e-02
l5bs 5b_s n6 6.524783e-14
c5 c5 g 4.482865e-15
r5g c5 c5_g 2.522562e+04
c5g c5_g g 4.617420e-17
r6a n6 6a_m 4.152059e-02
l6a 6a_m 6a_s 1.608958e-12
r6as 6a_s c6 6.824628e-02
l6as 6a_s c6 6.524783e-14
r6b c6 6b_m 4.152059e-02
l6b 6b_m 6b_s 1.608958e-12
r6bs 6b_s n7 6.824628e-02
l6bs 6b_s n7 6.524783e-14
c6 c6 g 4.482865e-15
r6g c6 c6_g 2.522562e+04
c6g c6_g g 4.617420e-17
r7a n7 7a_m 4.152059e-02
l7a 7a_m 7a_s 1.608958e-12
r7as 7a_s c7 6.824628e-02
l7as 7a_s c7 6.524783e-14
r7b c7 7b_m 4.152059e-02
l7b 7b_m 7b_s 1.608958e-12
r7bs 7b_s n8 6.824628e-02
l7bs 7b_s n8 6.524783e-14
c7 c7 g 4.482865e-15
r7g c7 c7_g 2.522562e+04
c7g c7_g g 4.617420e-17
r8a n8 8a_m 4.152059e-02
l8a 8a_m 8a_s 1.608958e-12
r8as 8a_s c8 6.824628e-02
l8as 8a_s c8 6.524783e-14
r8b c8 8b_m 4.152059e-02
l8b 8b_m 8b_s 1.608958e-12
r8bs 8b_s n9 6.824628e-02
l8bs 8b_s n9 6.524783e-14
c8 c8 g 4.482865e-15
r8g c8 c8_g 2.522562e+04
c8g c8_g g 4.617420e-17
r9a n9 9a_m 4.152059e-02
l9a 9a_m 9a_s 1.608958e-12
r9as 9a_s c9 6.824628e-02
l9as 9a_s c9 6.524783e-14
r9b c9 9b_m 4.152059e-02
l9b 9b_m 9b_s 1.608958e-12
r9bs 9b_s n10 6.824628e-02
l9bs 9b_s n10 6.524783e-14
c9 c9 g 4.482865e-15
r9g c9 c9_g 2.522562e+04
c9g c9_g g 4.617420e-17
r10a n10 10a_m 4.152059e-02
l10a 10a_m 10a_s 1.608958e-12
r10as 10a_s c10 6.824628e-02
l10as 10a_s c10 6.524783e-14
r10b c10 10b_m 4.152059e-02
l10b 10b_m 10b_s 1.608958e-12
r10bs 10b_s n11 6.824628e-02
l10bs 10b_s n11 6.524783e-14
c10 c10 g 4.482865e-15
r10g c10 c10_g 2.522562e+04
c10g c10_g g 4.617420e-17
r11a n11 11a_m 4.152059e-02
l11a 11a_m 11a_s 1.608958e-12
r11as 11a_s c11 6.824628e-02
l11as 11a_s c11 6.524783e-14
r11b c11 11b_m 4.152059e-02
l11b 11b_m 11b_s 1.608958e-12
r11bs 11b_s n12 6.824628e-02
l11bs 11b_s n12 6.524783e-14
c11 c11 g 4.482865e-15
r11g c11 c11_g 2.522562e+04
c11g c11_g g 4.617420e-17
r12a n12 12a_m 4.152059e-02
l12a 12a_m 12a_s 1.608958e-12
r12as 12a_s c12 6.824628e-02
l12as 12a_s c12 6.524783e-14
r12b c12 12b_m 4.152059e-02
l12b 12b_m 12b_s 1.608958e-12
r12bs 12b_s n13 6.824628e-02
l12bs 12b_s n13 6.524783e-14
c12 c12 g 4.482865e-15
r12g c12 c12_g 2.522562e+04
c12g c12_g g 4.617420e-17
r13a n13 13a_m 4.152059e-02
l13a 13a_m 13a_s 1.608958e-12
r13as 13a_s c13 6.824628e-02
l13as 13a_s c13 6.524783e-14
r13b c13 13b_m 4.152059e-02
l13b 13b_m 13b_s 1.608958e-12
r13bs 13b_s n14 6.824628e-02
l13bs 13b_s n14 6.524783e-14
c13 c13 g 4.482865e-15
r13g c13 c13_g 2.522562e+04
c13g c13_g g 4.617420e-17
r14a n14 14a_m 4.152059e-02
l14a 14a_m 14a_s 1.608958e-12
r14as 14a_s c14 6.824628e-02
l14as 14a_s c14 6.524783e-14
r14b c14 14b_m 4.152059e-02
l14b 14b_m 14b_s 1.608958e-12
r14bs 14b_s n15 6.824628e-02
l14bs 14b_s n15 6.524783e-14
c14 c14 g 4.482865e-15
r14g c14 c14_g 2.522562e+04
c14g c14_g g 4.617420e-17
r15a n15 15a_m 4.152059e-02
l15a 15a_m 15a_s 1.608958e-12
r15as 15a_s c15 6.824628e-02
l15as 15a_s c15 6.524783e-14
r15b c15 15b_m 4.152059e-02
l15b 15b_m 15b_s 1.608958e-12
r15bs 15b_s n16 6.824628e-02
l15bs 15b_s n16 6.524783e-14
c15 c15 g 4.482865e-15
r15g c15 c15_g 2.522562e+04
c15g c15_g g 4.617420e-17
r16a n16 16a_m 4.152059e-02
l16a 16a_m 16a_s 1.608958e-12
r16as 16a_s c16 6.824628e-02
l16as 16a_s c16 6.524783e-14
r16b c16 16b_m 4.152059e-02
l16b 16b_m 16b_s 1.608958e-12
r16bs 16b_s b 6.824628e-02
l16bs 16b_s b 6.524783e-14
c16 c16 g 4.482865e-15
r16g c16 c16_g 2.522562e+04
c16g c16_g g 4.617420e-17
.ends

xrail_feed vcc rail1 0 chain_rail_feed
xrail1 rail1 rail2 0 chain_rail
xrail2 rail2 rail3 0 chain_rail
xrail3 rail3 rail4 0 chain_rail
xdut tap1 tap2 tap3 tap4 out1 out2 out3 out4 rail1 rail2 rail3 rail4 sense1 sense2 sense3 sense4 0 wamp
* trims at their nominal setting; the output amplifier's bias sinks feed from vcc
xbias vcc vcc vcc sense1 sense2 sense3 sense4 trim1 trim2 trim3 trim4 0 tap_bias
* taps at their line loads, outputs at the combiner's 50 ohm
rtap1 tap1 0 675
rout1 out1 0 50
vport1 tap2 0 dc 0 ac 1 portnum 1 z0 225
vport2 out2 0 dc 0 ac 0 portnum 2 z0 50
rtap3 tap3 0 192.857
rout3 out3 0 50
rtap4 tap4 0 450
rout4 out4 0 50
.control
set wr_vecnames
sp lin 600 0.5G 300G 0
wrdata s_lead.txt s_1_1 s_1_2 s_2_1 s_2_2
sp dec 10 100meg 1G 0
wrdata s_lead_low.txt s_1_1 s_1_2 s_2_1 s_2_2
alterparam lead = 0
reset
sp lin 600 0.5G 300G 0
wrdata s_bare.txt s_1_1 s_1_2 s_2_1 s_2_2
sp dec 10 100meg 1G 0
wrdata s_bare_low.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
