Design review
=============

The design is a 4-tap FIR image-reject filter for a D-band receiver on IHP SG13G2. A 50 Ω delay line
with sections one guided wavelength long at 140 GHz feeds four weighting amplifiers (W-amps), and a
Wilkinson tree adds their outputs, so the taps add at 140 GHz and cancel at the 105 GHz image
(equation 4.1 of "A FIR Filter Embedded Millimeter-wave Front-end for High Frequency Selectivity").
The table holds the findings against the plan of this filter and against the tap row now drawn.

The tap row (``tap_row``) holds three common-emitter stages per tap and the four taps in one row.
Every stage is built from one unit npn13G2 cell (Nx = 1) in its own ptap guard ring, with a dummy at
both ends of every stage row. Series MIMs are cap_cmim 8 µm by 8 µm, and the rppd base feeds are
10 kΩ per unit divided by the unit count of the stage. The first two stages have one unit per tap.
The last stage has 4, 3, 5 and 4 units, the ratio that nulls 105 GHz on a lossless line with M = 4 in
a nodal model. These counts are provisional until the sizing study replaces them. The row passes the
kit's KLayout DRC, LVS and RC extraction in ``signoff run signoff/fir4.toml``. The own check
``make check-rings`` finds the planted fault ``guard_ring_removed`` in signoff's faults check.

The testbench ``row_op`` (``benches/row_op.sp``) runs the extracted row with an ideal base bias of
0.87 V on every bias pin and the collectors fed from VCC through ammeters. The schematic gives
17.42 mA at typical, 0.2% above the extracted row.

=========================  =======  =====  =====
Figure at fixed bias       Typical  Slow   Fast
=========================  =======  =====  =====
Row collector current, mA  17.39    12.20  24.51
Stage 1 and 2, mA a unit   0.729
=========================  =======  =====  =====

=====  ===========  ================  ================
Tap    Stage 3      Stage 3 total,    Stage 3, mA
       units        mA (typical)      a unit (typical)
=====  ===========  ================  ================
1      4            2.89              0.723
2      3            2.17              0.725
3      5            3.60              0.721
4      4            2.89              0.723
=====  ===========  ================  ================

Rows 1 to 12 are the findings of the plan's review. Rows 13 to 16 are the four cases of a second
reading of the plan, in which nothing was simulated and no severity was given. Pending rows are named
by their key.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 28 26 24

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Untrimmed rejection fails the 40-run Monte Carlo
     - serious
     - The kit gives every npn13G2 a 10% area sigma whatever its Nx, so two devices on one reference
       differ by 13 to 14% sigma in current. In the budget model 18 to 21 of 40 samples fall below
       30 dB (worst 21.5 dB), and 7 of 40 still fail with forced collector current.
     - Weighting transistors and their references are built from about eight separately drawn unit
       devices (3.5% effective sigma), and the attempts are recorded. A per-tap trim over ±4σ of the
       measured weight spread, with a calibration search, serves the calibrated row.
     - Not built yet. The row has separately drawn units in the last stage only (3 to 5 per tap).
       Held by ``plan:bench:mismatch``, ``plan:study:sizing`` and ``fir4:spec:*``.
   * - 2
     - Gain row fails at the slow corner
     - serious
     - MAG at 140 GHz falls from 9.5 dB at hbt_typ to 6.5 dB at hbt_wcs per stage. Two stages give
       1.6 to 2.9 dB at the slow corner before extraction, and 2.2 dB with the base-feed drop. A
       lower M gives only 2.8 to 3.0 dB.
     - At least 5 dB at the slow corner before extraction, after the stabilising losses. Three
       stages per W-amp (6.6 dB slow, 12.6 dB typical in the budget model) unless the study shows
       that two suffice.
     - Not built yet. The row is drawn with three stages per tap, and no gain has been simulated.
       Held by ``plan:study:sizing``, ``plan:bench:sp`` and ``fir4:spec:*`` (gain).
   * - 3
     - Weights set by bias current do not give the null
     - serious
     - Identical devices at 1.31, 2.41, 3.13 and 3.13 mA give 23.9 dB instead of 44 dB, because each
       tap's phase at 105 GHz moves with its current. The best current-only set reaches 29.2 dB at
       typical.
     - Weights by last-stage emitter area at one current density, with the matching scaled per tap.
       The weight solver works from ngspice two-ports at the real bias and checks slow and fast.
     - Weights by last-stage unit count at one density are drawn. In ``row_op`` the stage 3 current
       a unit stays within 0.6% across the taps at typical, without mismatch. The MIMs are still
       equal in every tap, and the null is not simulated yet. Held by ``plan:study:sizing``,
       ``plan:bench:sp`` and ``fir4:spec:*`` (image_rejection).
   * - 4
     - The composition check cannot see tap order
     - serious
     - With the lines shorted, rf_in, every tap pin, the stubs and the termination become one net,
       so swapping row_in1 and row_in2 leaves the netlist unchanged, and LVS of fir4 misses it too.
       The swap drops rejection from 45 dB to 18.7 dB.
     - Lines become two-terminal placeholders with width and length, compared in netgen to 1% with
       a reference line netlist written from the design parameters. The swap stays as a planted
       case.
     - Not built yet. Held by ``plan:check:composition``.
   * - 5
     - The bias chain cannot be drawn as written
     - serious
     - An sg13_lv_nmos mirror only sinks current, and a grounded-emitter npn13G2 reference needs
       current from VCC. A PMOS turnaround has 0.26 to 0.30 V left (VBE 0.90 to 0.94 V at wcs), and
       an sg13_lv_pmos of W = 200 µm, L = 0.5 µm gives 9% less current at mos_ss. Base feeds of
       2 kΩ cut stage current by 10 to 18%, by a different amount in each tap.
     - NMOS reference and mirror, a PMOS turnaround with at most 0.15 V overdrive at ss, and npn
       references at stage density. Base feeds scale inversely with area, and the reference is fed
       through the same scaled resistance. The headroom of every branch is listed here before layout.
     - The base feeds are scaled inversely with unit count as the fix asks. The bias chain is not
       drawn and the headroom table is not made yet. Held by ``plan:cell:tap_bias``,
       ``plan:bench:startup`` and ``fir4:spec:*`` (supply_current, bias_startup).
   * - 6
     - Supply current exceeds 24 mA
     - serious
     - With the gain computed at 3.13 mA per stage, the collectors alone draw 22.5 mA typical and
       25.8 mA fast. Reference diodes at stage density raise this to about 29 mA typical and 33 mA
       fast, and the rppd-fed reference runs 15% high at the fast corner.
     - The budget is held at the fast corner with every reference and mirror branch, against a
       20 mA target. Stages of equal current share one reference, and small devices run near
       0.75 mA per emitter.
     - Open. At fixed bias the provisional row alone draws 17.4 mA typical and 24.5 mA fast, before
       any reference or mirror branch. It misses the 20 mA fast target and is already above the
       specification's 24 mA supply limit at fast. The sizing study must cut it. Held by
       ``plan:study:sizing`` and ``fir4:spec:*`` (supply_current).
   * - 7
     - Filter port µ hides an unstable W-amp
     - serious
     - At the fast corner the device has k = 0.82 at 140 GHz. One two-stage W-amp alone shows
       µ = 0.59 at 132 GHz while the filter's port µ stays at 1.2.
     - The stability figure is the least µ of the filter and of each W-amp as a two-port at its own
       pins, 1 to 300 GHz. Each stage is stabilised and its loss counted.
     - Not built yet. No stability testbench exists. Held by ``plan:study:sizing`` and
       ``fir4:spec:*`` (stability).
   * - 8
     - The line model gives the wrong wavelength
     - serious
     - TopMetal2 lies in oxide under 0.4 µm of nitride. A quasi-static solve of the ITF cross-section
       gives εeff 3.34 and Z0 46.2 Ω at 17 µm, against 2.95 and 50.5 Ω from Hammerstad and Jensen.
       Lines drawn to the uncovered model are 6.5% long, the null lands near 99.5 GHz and rejection
       at 105 GHz is 17 dB. scikit-rf's MLine shares the error.
     - A closed-form cover correction in the model. The uncovered case is compared with MLine to 2%,
       the covered case with a test-side quasi-static solve at one width. 50 Ω is then about
       14.3 µm wide and 70.7 Ω about 5.6 µm.
     - Not built yet. Held by ``plan:cell:microstrip`` and ``plan:proof:ltra_line``.
   * - 9
     - A constant line resistance moves the null
     - moderate
     - In the budget model a flat 1.1 dB/mm in place of the √f skin-effect shape moves the null
       depth from 44 dB to 39 dB.
     - An R–L skin-effect branch in the RLGC ladder, fitted from 90 to 200 GHz.
     - Not built yet. Held by ``plan:cell:microstrip``, ``plan:cell:meander``,
       ``plan:proof:ltra_line`` and ``plan:proof:meander_ladder``.
   * - 10
     - A fault whose build fails counts as no catch
     - moderate
     - termination_open drawn as a top-level cut leaves a path end touching nothing. The tracer
       refuses it, the build fails, and signoff scores no catch. delay_short carries the same risk if
       the shortened section no longer reaches its tap.
     - termination_open cuts the rppd contact inside rterm with the pins unchanged, and its build
       remakes only the GDS. delay_short keeps its end points. The tracer's refusal has its own test.
     - Not built yet. The one planted fault today (guard_ring_removed) builds and is caught. Held by
       ``plan:fault:termination_open``, ``plan:fault:delay_short`` and ``plan:check:composition``.
   * - 11
     - delay_short on the first section is barely caught
     - moderate
     - Shortening section 1 by 10% leaves rejection at 29.8 dB, because it moves only the
       smallest-weight tap. Sections 2 and 3 give 24.1 and 24.8 dB.
     - The fault shortens the second section.
     - Not built yet. Held by ``plan:fault:delay_short``. The section is chosen again once the
       sizing study sets the weights, because tap 1 is not the smallest in the provisional row.
   * - 12
     - The area stretch row is likely missed
     - moderate
     - At ITF widths with 3w spacing the lines alone cover about 0.57 mm². Three bands of about 1.1
       to 1.2 mm give a bounding box of 1.2 to 1.4 mm², against the specification's 800,000 µm²
       area limit.
     - A floor plan with an area figure before layout, Wilkinsons inside the meander band, and short
       high-impedance stubs. The row may stay unmet and is then listed with its best figure.
     - Not built yet. Held by ``plan:cell:fir4``. Area is a stretch row and has no pending key.
   * - 13
     - Eight-unit averaging breaks the supply limit
     - not graded
     - Four taps of eight 0.75 mA units draw 24 mA, two single-unit earlier stages per tap add 6 mA
       and an eight-unit reference 6 mA. That is 36 mA typical and about 41 mA fast against the
       specification's 24 mA supply limit. With the earlier stages at 10% sigma the tap variance
       still falls only to 71%.
     - A suggested fix, not adopted, sets each stage's collector current by DC feedback from a
       sense resistor in its VCC feed. This changes the plan and needs its own design review first.
     - Open. ``row_op`` supports the current half, since the provisional row of 24 units already
       draws 17.4 mA typical. The mismatch half is not simulated yet. Held by
       ``plan:study:sizing`` and ``plan:bench:mismatch``.
   * - 14
     - Touching same-net lines pass every check
     - not graded
     - Two TopMetal2 lines on one net that touch or cross pass DRC, LVS, the tracer and every bench,
       although the line models take them as apart.
     - The tracer refuses any two paths or legs that touch or come closer than the line models
       assume, except at declared joints. A planted crossing must fail.
     - Not built yet. The rule goes with the tracer and the composition check in
       ``plan:check:composition``.
   * - 15
     - Wiring inside active cells has no inductance
     - not graded
     - Magic extracts R and C only, so no simulation sees the inductance of wiring inside a cell.
       A 30 µm run is about 9 pH, or about 8 Ω at 140 GHz.
     - RF runs inside extracted cells are kept to about 5 µm, and longer runs are drawn as
       top-level traced lines.
     - Open, and present in the drawn row. The base path from the base MIM reaches the first unit
       in about 11 µm and the farthest unit of the five-unit tap in about 40 µm. A unit's collector
       reaches its via stack in 18 to 20 µm. Emitters return through the ring and a Metal1 rail
       along the row (about 170 µm) to ground straps at its ends. signoff also reports that Magic
       extracts no resistance in wires to an npn13G2. Nothing covers it yet. The fix belongs to
       ``plan:cell:fir4`` and ``plan:study:sizing``.
   * - 16
     - An ideal VCC source hides supply coupling
     - not graded
     - An ideal VCC hides the bypass capacitors and the coupling through the supply. A 0.5 nH lead
       is 440 Ω at 140 GHz and resonates near 2 GHz with twelve 1 pF bypasses.
     - Every RF testbench puts a stated supply-lead inductance and resistance in series with VCC.
     - Not built yet. Held by ``plan:bench:sp``, ``plan:bench:noise`` and ``plan:bench:startup``.
       ``row_op`` is a DC testbench and is not affected.
