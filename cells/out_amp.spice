* out_amp
* written by runtap.cells.netlist from runtap.design; edit those, not this file
.subckt out_amp_base1 a b g
* 11.632 um x 89.200 um, 5 sections; R, L, G and C fitted within 0.82, 0.08, 5.65, 0.16 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 4.892209e-02
l0a 0a_m 0a_s 3.093778e-12
r0as 0a_s c0 8.830501e-02
l0as 0a_s c0 6.653623e-14
r0b c0 0b_m 4.892209e-02
l0b 0b_m 0b_s 3.093778e-12
r0bs 0b_s n1 8.830501e-02
l0bs 0b_s n1 6.653623e-14
c0 c0 g 1.923789e-15
r0g c0 c0_g 6.340179e+04
c0g c0_g g 1.837402e-17
r1a n1 1a_m 4.892209e-02
l1a 1a_m 1a_s 3.093778e-12
r1as 1a_s c1 8.830501e-02
l1as 1a_s c1 6.653623e-14
r1b c1 1b_m 4.892209e-02
l1b 1b_m 1b_s 3.093778e-12
r1bs 1b_s n2 8.830501e-02
l1bs 1b_s n2 6.653623e-14
c1 c1 g 1.923789e-15
r1g c1 c1_g 6.340179e+04
c1g c1_g g 1.837402e-17
r2a n2 2a_m 4.892209e-02
l2a 2a_m 2a_s 3.093778e-12
r2as 2a_s c2 8.830501e-02
l2as 2a_s c2 6.653623e-14
r2b c2 2b_m 4.892209e-02
l2b 2b_m 2b_s 3.093778e-12
r2bs 2b_s n3 8.830501e-02
l2bs 2b_s n3 6.653623e-14
c2 c2 g 1.923789e-15
r2g c2 c2_g 6.340179e+04
c2g c2_g g 1.837402e-17
r3a n3 3a_m 4.892209e-02
l3a 3a_m 3a_s 3.093778e-12
r3as 3a_s c3 8.830501e-02
l3as 3a_s c3 6.653623e-14
r3b c3 3b_m 4.892209e-02
l3b 3b_m 3b_s 3.093778e-12
r3bs 3b_s n4 8.830501e-02
l3bs 3b_s n4 6.653623e-14
c3 c3 g 1.923789e-15
r3g c3 c3_g 6.340179e+04
c3g c3_g g 1.837402e-17
r4a n4 4a_m 4.892209e-02
l4a 4a_m 4a_s 3.093778e-12
r4as 4a_s c4 8.830501e-02
l4as 4a_s c4 6.653623e-14
r4b c4 4b_m 4.892209e-02
l4b 4b_m 4b_s 3.093778e-12
r4bs 4b_s b 8.830501e-02
l4bs 4b_s b 6.653623e-14
c4 c4 g 1.923789e-15
r4g c4 c4_g 6.340179e+04
c4g c4_g g 1.837402e-17
.ends
.subckt out_amp_collector1 a b g
* 11.012 um x 125.700 um, 7 sections; R, L, G and C fitted within 0.75, 0.08, 5.65, 0.16 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 5.038451e-02
l0a 0a_m 0a_s 3.183206e-12
r0as 0a_s c0 9.026466e-02
l0as 0a_s c0 6.942802e-14
r0b c0 0b_m 5.038451e-02
l0b 0b_m 0b_s 3.183206e-12
r0bs 0b_s n1 9.026466e-02
l0bs 0b_s n1 6.942802e-14
c0 c0 g 1.892170e-15
r0g c0 c0_g 6.450015e+04
c0g c0_g g 1.806112e-17
r1a n1 1a_m 5.038451e-02
l1a 1a_m 1a_s 3.183206e-12
r1as 1a_s c1 9.026466e-02
l1as 1a_s c1 6.942802e-14
r1b c1 1b_m 5.038451e-02
l1b 1b_m 1b_s 3.183206e-12
r1bs 1b_s n2 9.026466e-02
l1bs 1b_s n2 6.942802e-14
c1 c1 g 1.892170e-15
r1g c1 c1_g 6.450015e+04
c1g c1_g g 1.806112e-17
r2a n2 2a_m 5.038451e-02
l2a 2a_m 2a_s 3.183206e-12
r2as 2a_s c2 9.026466e-02
l2as 2a_s c2 6.942802e-14
r2b c2 2b_m 5.038451e-02
l2b 2b_m 2b_s 3.183206e-12
r2bs 2b_s n3 9.026466e-02
l2bs 2b_s n3 6.942802e-14
c2 c2 g 1.892170e-15
r2g c2 c2_g 6.450015e+04
c2g c2_g g 1.806112e-17
r3a n3 3a_m 5.038451e-02
l3a 3a_m 3a_s 3.183206e-12
r3as 3a_s c3 9.026466e-02
l3as 3a_s c3 6.942802e-14
r3b c3 3b_m 5.038451e-02
l3b 3b_m 3b_s 3.183206e-12
r3bs 3b_s n4 9.026466e-02
l3bs 3b_s n4 6.942802e-14
c3 c3 g 1.892170e-15
r3g c3 c3_g 6.450015e+04
c3g c3_g g 1.806112e-17
r4a n4 4a_m 5.038451e-02
l4a 4a_m 4a_s 3.183206e-12
r4as 4a_s c4 9.026466e-02
l4as 4a_s c4 6.942802e-14
r4b c4 4b_m 5.038451e-02
l4b 4b_m 4b_s 3.183206e-12
r4bs 4b_s n5 9.026466e-02
l4bs 4b_s n5 6.942802e-14
c4 c4 g 1.892170e-15
r4g c4 c4_g 6.450015e+04
c4g c4_g g 1.806112e-17
r5a n5 5a_m 5.038451e-02
l5a 5a_m 5a_s 3.183206e-12
r5as 5a_s c5 9.026466e-02
l5as 5a_s c5 6.942802e-14
r5b c5 5b_m 5.038451e-02
l5b 5b_m 5b_s 3.183206e-12
r5bs 5b_s n6 9.026466e-02
l5bs 5b_s n6 6.942802e-14
c5 c5 g 1.892170e-15
r5g c5 c5_g 6.450015e+04
c5g c5_g g 1.806112e-17
r6a n6 6a_m 5.038451e-02
l6a 6a_m 6a_s 3.183206e-12
r6as 6a_s c6 9.026466e-02
l6as 6a_s c6 6.942802e-14
r6b c6 6b_m 5.038451e-02
l6b 6b_m 6b_s 3.183206e-12
r6bs 6b_s b 9.026466e-02
l6bs 6b_s b 6.942802e-14
c6 c6 g 1.892170e-15
r6g c6 c6_g 6.450015e+04
c6g c6_g g 1.806112e-17
.ends
.subckt out_amp_base2 a b g
* 3.840 um x 242.300 um, 12 sections; R, L, G and C fitted within 1.05, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 8.505153e-02
l0a 0a_m 0a_s 4.952903e-12
r0as 0a_s c0 1.523115e-01
l0as 0a_s c0 1.505721e-13
r0b c0 0b_m 8.505153e-02
l0b 0b_m 0b_s 4.952903e-12
r0bs 0b_s n1 1.523115e-01
l0bs 0b_s n1 1.505721e-13
c0 c0 g 1.536727e-15
r0g c0 c0_g 7.958692e+04
c0g c0_g g 1.463723e-17
r1a n1 1a_m 8.505153e-02
l1a 1a_m 1a_s 4.952903e-12
r1as 1a_s c1 1.523115e-01
l1as 1a_s c1 1.505721e-13
r1b c1 1b_m 8.505153e-02
l1b 1b_m 1b_s 4.952903e-12
r1bs 1b_s n2 1.523115e-01
l1bs 1b_s n2 1.505721e-13
c1 c1 g 1.536727e-15
r1g c1 c1_g 7.958692e+04
c1g c1_g g 1.463723e-17
r2a n2 2a_m 8.505153e-02
l2a 2a_m 2a_s 4.952903e-12
r2as 2a_s c2 1.523115e-01
l2as 2a_s c2 1.505721e-13
r2b c2 2b_m 8.505153e-02
l2b 2b_m 2b_s 4.952903e-12
r2bs 2b_s n3 1.523115e-01
l2bs 2b_s n3 1.505721e-13
c2 c2 g 1.536727e-15
r2g c2 c2_g 7.958692e+04
c2g c2_g g 1.463723e-17
r3a n3 3a_m 8.505153e-02
l3a 3a_m 3a_s 4.952903e-12
r3as 3a_s c3 1.523115e-01
l3as 3a_s c3 1.505721e-13
r3b c3 3b_m 8.505153e-02
l3b 3b_m 3b_s 4.952903e-12
r3bs 3b_s n4 1.523115e-01
l3bs 3b_s n4 1.505721e-13
c3 c3 g 1.536727e-15
r3g c3 c3_g 7.958692e+04
c3g c3_g g 1.463723e-17
r4a n4 4a_m 8.505153e-02
l4a 4a_m 4a_s 4.952903e-12
r4as 4a_s c4 1.523115e-01
l4as 4a_s c4 1.505721e-13
r4b c4 4b_m 8.505153e-02
l4b 4b_m 4b_s 4.952903e-12
r4bs 4b_s n5 1.523115e-01
l4bs 4b_s n5 1.505721e-13
c4 c4 g 1.536727e-15
r4g c4 c4_g 7.958692e+04
c4g c4_g g 1.463723e-17
r5a n5 5a_m 8.505153e-02
l5a 5a_m 5a_s 4.952903e-12
r5as 5a_s c5 1.523115e-01
l5as 5a_s c5 1.505721e-13
r5b c5 5b_m 8.505153e-02
l5b 5b_m 5b_s 4.952903e-12
r5bs 5b_s n6 1.523115e-01
l5bs 5b_s n6 1.505721e-13
c5 c5 g 1.536727e-15
r5g c5 c5_g 7.958692e+04
c5g c5_g g 1.463723e-17
r6a n6 6a_m 8.505153e-02
l6a 6a_m 6a_s 4.952903e-12
r6as 6a_s c6 1.523115e-01
l6as 6a_s c6 1.505721e-13
r6b c6 6b_m 8.505153e-02
l6b 6b_m 6b_s 4.952903e-12
r6bs 6b_s n7 1.523115e-01
l6bs 6b_s n7 1.505721e-13
c6 c6 g 1.536727e-15
r6g c6 c6_g 7.958692e+04
c6g c6_g g 1.463723e-17
r7a n7 7a_m 8.505153e-02
l7a 7a_m 7a_s 4.952903e-12
r7as 7a_s c7 1.523115e-01
l7as 7a_s c7 1.505721e-13
r7b c7 7b_m 8.505153e-02
l7b 7b_m 7b_s 4.952903e-12
r7bs 7b_s n8 1.523115e-01
l7bs 7b_s n8 1.505721e-13
c7 c7 g 1.536727e-15
r7g c7 c7_g 7.958692e+04
c7g c7_g g 1.463723e-17
r8a n8 8a_m 8.505153e-02
l8a 8a_m 8a_s 4.952903e-12
r8as 8a_s c8 1.523115e-01
l8as 8a_s c8 1.505721e-13
r8b c8 8b_m 8.505153e-02
l8b 8b_m 8b_s 4.952903e-12
r8bs 8b_s n9 1.523115e-01
l8bs 8b_s n9 1.505721e-13
c8 c8 g 1.536727e-15
r8g c8 c8_g 7.958692e+04
c8g c8_g g 1.463723e-17
r9a n9 9a_m 8.505153e-02
l9a 9a_m 9a_s 4.952903e-12
r9as 9a_s c9 1.523115e-01
l9as 9a_s c9 1.505721e-13
r9b c9 9b_m 8.505153e-02
l9b 9b_m 9b_s 4.952903e-12
r9bs 9b_s n10 1.523115e-01
l9bs 9b_s n10 1.505721e-13
c9 c9 g 1.536727e-15
r9g c9 c9_g 7.958692e+04
c9g c9_g g 1.463723e-17
r10a n10 10a_m 8.505153e-02
l10a 10a_m 10a_s 4.952903e-12
r10as 10a_s c10 1.523115e-01
l10as 10a_s c10 1.505721e-13
r10b c10 10b_m 8.505153e-02
l10b 10b_m 10b_s 4.952903e-12
r10bs 10b_s n11 1.523115e-01
l10bs 10b_s n11 1.505721e-13
c10 c10 g 1.536727e-15
r10g c10 c10_g 7.958692e+04
c10g c10_g g 1.463723e-17
r11a n11 11a_m 8.505153e-02
l11a 11a_m 11a_s 4.952903e-12
r11as 11a_s c11 1.523115e-01
l11as 11a_s c11 1.505721e-13
r11b c11 11b_m 8.505153e-02
l11b 11b_m 11b_s 4.952903e-12
r11bs 11b_s b 1.523115e-01
l11bs 11b_s b 1.505721e-13
c11 c11 g 1.536727e-15
r11g c11 c11_g 7.958692e+04
c11g c11_g g 1.463723e-17
.ends
.subckt out_amp_collector2 a b g
* 4.075 um x 109.600 um, 6 sections; R, L, G and C fitted within 1.02, 0.08, 5.66, 0.18 % from 90 to 200 GHz
* loss tangent 0.005: upper bound for fused silica from 320 MHz to 325 GHz (NIST, Measuring the permittivity of fused silica with planar on-wafer structures up to 325 GHz, abstract)
* Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver was used.
r0a a 0a_m 7.525272e-02
l0a 0a_m 0a_s 4.417910e-12
r0as 0a_s c0 1.343460e-01
l0as 0a_s c0 1.316333e-13
r0b c0 0b_m 7.525272e-02
l0b 0b_m 0b_s 4.417910e-12
r0bs 0b_s n1 1.343460e-01
l0bs 0b_s n1 1.316333e-13
c0 c0 g 1.408513e-15
r0g c0 c0_g 8.686069e+04
c0g c0_g g 1.341151e-17
r1a n1 1a_m 7.525272e-02
l1a 1a_m 1a_s 4.417910e-12
r1as 1a_s c1 1.343460e-01
l1as 1a_s c1 1.316333e-13
r1b c1 1b_m 7.525272e-02
l1b 1b_m 1b_s 4.417910e-12
r1bs 1b_s n2 1.343460e-01
l1bs 1b_s n2 1.316333e-13
c1 c1 g 1.408513e-15
r1g c1 c1_g 8.686069e+04
c1g c1_g g 1.341151e-17
r2a n2 2a_m 7.525272e-02
l2a 2a_m 2a_s 4.417910e-12
r2as 2a_s c2 1.343460e-01
l2as 2a_s c2 1.316333e-13
r2b c2 2b_m 7.525272e-02
l2b 2b_m 2b_s 4.417910e-12
r2bs 2b_s n3 1.343460e-01
l2bs 2b_s n3 1.316333e-13
c2 c2 g 1.408513e-15
r2g c2 c2_g 8.686069e+04
c2g c2_g g 1.341151e-17
r3a n3 3a_m 7.525272e-02
l3a 3a_m 3a_s 4.417910e-12
r3as 3a_s c3 1.343460e-01
l3as 3a_s c3 1.316333e-13
r3b c3 3b_m 7.525272e-02
l3b 3b_m 3b_s 4.417910e-12
r3bs 3b_s n4 1.343460e-01
l3bs 3b_s n4 1.316333e-13
c3 c3 g 1.408513e-15
r3g c3 c3_g 8.686069e+04
c3g c3_g g 1.341151e-17
r4a n4 4a_m 7.525272e-02
l4a 4a_m 4a_s 4.417910e-12
r4as 4a_s c4 1.343460e-01
l4as 4a_s c4 1.316333e-13
r4b c4 4b_m 7.525272e-02
l4b 4b_m 4b_s 4.417910e-12
r4bs 4b_s n5 1.343460e-01
l4bs 4b_s n5 1.316333e-13
c4 c4 g 1.408513e-15
r4g c4 c4_g 8.686069e+04
c4g c4_g g 1.341151e-17
r5a n5 5a_m 7.525272e-02
l5a 5a_m 5a_s 4.417910e-12
r5as 5a_s c5 1.343460e-01
l5as 5a_s c5 1.316333e-13
r5b c5 5b_m 7.525272e-02
l5b 5b_m 5b_s 4.417910e-12
r5bs 5b_s b 1.343460e-01
l5bs 5b_s b 1.316333e-13
c5 c5 g 1.408513e-15
r5g c5 c5_g 8.686069e+04
c5g c5_g g 1.341151e-17
.ends
.subckt out_amp_bus a b g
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
.subckt out_amp_bus_half a b g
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
.subckt out_amp in out vcc bias1 bias2 gnd
* stage 1
xcseries1 in b1 cap_cmim w=5.2u l=5.2u
xlbase1 b1 f1 gnd out_amp_base1
rcbase1_1_lead f1 cbase1_1_lead_inner 0.317806
lcbase1_1_lead cbase1_1_lead_inner cbase1_1_plate 1.48206e-12
xcbase1_1 cbase1_1_plate gnd cap_cmim w=14.13u l=14.13u
rcbase1_2_lead f1 cbase1_2_lead_inner 0.317806
lcbase1_2_lead cbase1_2_lead_inner cbase1_2_plate 1.48206e-12
xcbase1_2 cbase1_2_plate gnd cap_cmim w=14.13u l=14.13u
xrfeed1 r1 f1 gnd rppd w=0.5u l=3.665u b=0
xrbase1_1 b1 u1 gnd rppd w=10u l=0.61u b=0
xrbase1_2 b1 u1 gnd rppd w=10u l=0.61u b=0
xrbase1_3 b1 u1 gnd rppd w=10u l=0.61u b=0
xrbase1_4 b1 u1 gnd rppd w=10u l=0.61u b=0
xq1__collector_bus_feed_left c1 c1_1 gnd out_amp_bus_half
xq1__collector_bus_feed_right c1 c1_2 gnd out_amp_bus_half
xq1__base_bus_feed_left u1 u1_1 gnd out_amp_bus_half
xq1__base_bus_feed_right u1 u1_2 gnd out_amp_bus_half
rq1_1_collector c1_1 q1_1_collector_inner 1.415
lq1_1_collector q1_1_collector_inner q1_1_c 5.5085e-12
rq1_1_base u1_1 q1_1_base_inner 1.415
lq1_1_base q1_1_base_inner q1_1_b 5.5085e-12
rq1_1_emitter q1_1_e q1_1_emitter_inner 0.264
lq1_1_emitter q1_1_emitter_inner gnd 1.19955e-12
xq1_1 q1_1_c q1_1_b q1_1_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq1_2_collector c1_2 q1_2_collector_inner 1.415
lq1_2_collector q1_2_collector_inner q1_2_c 5.5085e-12
rq1_2_base u1_2 q1_2_base_inner 1.415
lq1_2_base q1_2_base_inner q1_2_b 5.5085e-12
rq1_2_emitter q1_2_e q1_2_emitter_inner 0.264
lq1_2_emitter q1_2_emitter_inner gnd 1.19955e-12
xq1_2 q1_2_c q1_2_b q1_2_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
xlcollector1 c1 s1 gnd out_amp_collector1
rccollector1_1_lead s1 ccollector1_1_lead_inner 0.317806
lccollector1_1_lead ccollector1_1_lead_inner ccollector1_1_plate 1.48206e-12
xccollector1_1 ccollector1_1_plate gnd cap_cmim w=14.13u l=14.13u
rccollector1_2_lead s1 ccollector1_2_lead_inner 0.317806
lccollector1_2_lead ccollector1_2_lead_inner ccollector1_2_plate 1.48206e-12
xccollector1_2 ccollector1_2_plate gnd cap_cmim w=14.13u l=14.13u
xrsupply1_1 s1 vcc gnd rppd w=8.2u l=1u b=0
xrsupply1_2 s1 vcc gnd rppd w=8.2u l=1u b=0
* stage 2
xcseries2 c1 b2 cap_cmim w=4.21u l=4.21u
xlbase2 b2 f2 gnd out_amp_base2
rcbase2_1_lead f2 cbase2_1_lead_inner 0.317806
lcbase2_1_lead cbase2_1_lead_inner cbase2_1_plate 1.48206e-12
xcbase2_1 cbase2_1_plate gnd cap_cmim w=14.13u l=14.13u
rcbase2_2_lead f2 cbase2_2_lead_inner 0.317806
lcbase2_2_lead cbase2_2_lead_inner cbase2_2_plate 1.48206e-12
xcbase2_2 cbase2_2_plate gnd cap_cmim w=14.13u l=14.13u
xrfeed2 r2 f2 gnd rppd w=0.5u l=3.665u b=0
xq2__collector_bus_feed_left c2 c2_1 gnd out_amp_bus_half
xq2__collector_bus_feed_right c2 c2_2 gnd out_amp_bus_half
xq2__base_bus_feed_left b2 b2_1 gnd out_amp_bus_half
xq2__base_bus_feed_right b2 b2_2 gnd out_amp_bus_half
rq2_1_collector c2_1 q2_1_collector_inner 1.415
lq2_1_collector q2_1_collector_inner q2_1_c 5.5085e-12
rq2_1_base b2_1 q2_1_base_inner 1.415
lq2_1_base q2_1_base_inner q2_1_b 5.5085e-12
rq2_1_emitter q2_1_e q2_1_emitter_inner 0.264
lq2_1_emitter q2_1_emitter_inner gnd 1.19955e-12
xq2_1 q2_1_c q2_1_b q2_1_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
rq2_2_collector c2_2 q2_2_collector_inner 1.415
lq2_2_collector q2_2_collector_inner q2_2_c 5.5085e-12
rq2_2_base b2_2 q2_2_base_inner 1.415
lq2_2_base q2_2_base_inner q2_2_b 5.5085e-12
rq2_2_emitter q2_2_e q2_2_emitter_inner 0.264
lq2_2_emitter q2_2_emitter_inner gnd 1.19955e-12
xq2_2 q2_2_c q2_2_b q2_2_e gnd npn13G2 Nx=1 le=0.9u we=0.07u
xlcollector2 c2 s2 gnd out_amp_collector2
rccollector2_1_lead s2 ccollector2_1_lead_inner 0.317806
lccollector2_1_lead ccollector2_1_lead_inner ccollector2_1_plate 1.48206e-12
xccollector2_1 ccollector2_1_plate gnd cap_cmim w=14.13u l=14.13u
rccollector2_2_lead s2 ccollector2_2_lead_inner 0.317806
lccollector2_2_lead ccollector2_2_lead_inner ccollector2_2_plate 1.48206e-12
xccollector2_2 ccollector2_2_plate gnd cap_cmim w=14.13u l=14.13u
xrsupply2_1 s2 vcc gnd rppd w=10u l=0.56u b=0
xrsupply2_2 s2 vcc gnd rppd w=10u l=0.56u b=0
xrsupply2_3 s2 vcc gnd rppd w=10u l=0.56u b=0
xrsupply2_4 s2 vcc gnd rppd w=10u l=0.56u b=0
xcout c2 out cap_cmim w=2.89u l=2.89u
xrshunt out gnd gnd rppd w=0.5u l=3.665u b=0
* bias 1
xmdiode1 bias1 bias1 vcc vcc sg13_lv_pmos w=16u l=0.3u ng=2
xmmirror1 r1 bias1 vcc vcc sg13_lv_pmos w=456u l=0.3u ng=57
xrreference1 r1 g1 gnd rppd w=0.5u l=7.6u b=0
xqreference1_1 r1 g1 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
* bias 2
xmdiode2 bias2 bias2 vcc vcc sg13_lv_pmos w=16u l=0.3u ng=2
xmmirror2 r2 bias2 vcc vcc sg13_lv_pmos w=456u l=0.3u ng=57
xrreference2 r2 g2 gnd rppd w=0.5u l=7.6u b=0
xqreference2_1 r2 g2 gnd gnd npn13G2 Nx=1 le=0.9u we=0.07u
* supply bypass
rcvcc_1_lead vcc cvcc_1_lead_inner 0.312461
lcvcc_1_lead cvcc_1_lead_inner cvcc_1_plate 1.47137e-12
xcvcc_1 cvcc_1_plate gnd cap_cmim w=14.97u l=14.97u
rcvcc_2_lead vcc cvcc_2_lead_inner 0.312461
lcvcc_2_lead cvcc_2_lead_inner cvcc_2_plate 1.47137e-12
xcvcc_2 cvcc_2_plate gnd cap_cmim w=14.97u l=14.97u
rcvcc_3_lead vcc cvcc_3_lead_inner 0.312461
lcvcc_3_lead cvcc_3_lead_inner cvcc_3_plate 1.47137e-12
xcvcc_3 cvcc_3_plate gnd cap_cmim w=14.97u l=14.97u
rcvcc_4_lead vcc cvcc_4_lead_inner 0.312461
lcvcc_4_lead cvcc_4_lead_inner cvcc_4_plate 1.47137e-12
xcvcc_4 cvcc_4_plate gnd cap_cmim w=14.97u l=14.97u
.ends
