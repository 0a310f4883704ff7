Design review
=============

The design is a 4-tap FIR image-reject filter on IHP SG13G2. A 50 Ω delay line of sections one guided wavelength long
at 140 GHz feeds four weighting amplifiers (W-amps), and a Wilkinson tree adds their outputs, so the taps add at
140 GHz and cancel at the 105 GHz image (equation 4.1 of "A FIR Filter Embedded Millimeter-wave Front-end for High
Frequency Selectivity"). The findings below are against the plan of this filter and against the tap row now drawn.

The tap row holds four taps of three common-emitter stages, built from one unit npn13G2 cell (Nx = 1) in its own
ptap guard ring, with a dummy at both ends of every stage row. Series MIMs are cap_cmim 8 µm by 8 µm, and the rppd
base feeds are 10 kΩ for one unit, scaled as 1/n with the unit count n. Stages 1 and 2 have one unit per tap. Stage 3
has 4, 3, 5 and 4 units, the ratio that nulls 105 GHz on a lossless line with M = 4 in a nodal model, until the sizing
study replaces it. The row passes the kit's KLayout DRC, LVS and RC extraction in ``signoff run signoff/fir4.toml``,
and the project's own check ``make check-rings`` catches the planted fault guard_ring_removed in signoff's faults check.

The figures of the testbenches row_op, row_return, unit_mismatch and stage_wiring cited below are given once, with the runs that made them, in the tap row's document (Results and Limitations).

Rows 1 to 12 below are the findings of the plan's review. Rows 13 to 16 are the cases of the second review, a reading of
the plan in which nothing was simulated and no severity was given. Rows 17 to 21 are the findings of the same numbers
in the plan's second review, the review of the revised plan and of the drawn tap row. Figures of the schematic
filter name their testbench, whose runs are given in the weighting amplifier document (Results). Rows 22 to 25 are
the findings of the same numbers in the review of the primitives ("Design review of the fir4 plan", third part), whose
failing cases are that review's figures. Rows 26 to 29 are the findings of the same numbers in the review of the
schematic filter (the same document, fourth part), whose failing cases are again that review's figures, made with the
layout's planned parasitics in copies of the project's netlists. Rows 30 to 38 are the findings of the same numbers in
the review of the delay budget and of the parasitics on schematic (the same document, fifth part), whose failing
cases are that review's figures. Pending rows are named by their key.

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
     - Every npn13G2 has a 10% area sigma whatever its Nx, so two devices on one reference differ by 13 to 14% in
       current. In the budget model 18 to 21 of 40 samples fall below 30 dB (worst 21.5 dB), 7 with forced current.
     - About eight separate units per weighting device and reference (3.5% effective sigma), with the attempts
       recorded. A per-tap trim over ±4σ of the measured spread and a calibration search add the calibrated row.
     - On schematic, after the plan's revision to one held stage per tap (row 13). In chain_mc, the kit's
       40-sample Monte Carlo of the schematic filter, all 40 samples hold 30 dB untrimmed (worst 32.63 dB). The
       drawn tap row still has three stages. The trim is not sized and the calibration search is not written. Held by
       ``plan:bench:mismatch``, ``plan:bench:trim``, ``plan:cell:tap_row`` and ``fir4:spec:*``.
   * - 2
     - Gain row fails at the slow corner
     - serious
     - MAG at 140 GHz falls from 9.5 dB (hbt_typ) to 6.5 dB (hbt_wcs) per stage, so two stages give 1.6 to 2.9 dB at
       slow before extraction and 2.2 dB with the base-feed drop. A lower M gives only 2.8 to 3.0 dB.
     - At least 5 dB at slow before extraction, after stabilising losses. Three stages per W-amp (6.6 dB slow,
       12.6 dB typical in the budget model) unless the study shows that two suffice.
     - Replaced by the shared output amplifier of the revised plan (row 18). chain_sp gives 5.21 dB at slow on
       schematic, after the stabilising losses. Held by ``plan:bench:sp`` and ``fir4:spec:*`` (gain).
   * - 3
     - Weights set by bias current do not give the null
     - serious
     - Identical devices at 1.31, 2.41, 3.13 and 3.13 mA give 23.9 dB instead of 44 dB, because each tap's phase at
       105 GHz moves with its current. The best current-only set reaches 29.2 dB at typical.
     - Weights by last-stage emitter area at one density, with the matching scaled per tap. The weight solver uses
       ngspice two-ports at the real bias and checks slow and fast.
     - Drawn by stage 3 unit count. row_op holds its density within 0.6% across taps (typical, no mismatch), but
       with the drawn emitter return row_return spreads it by 27% and moves the weights to 4 : 2.60 : 3.93 : 3.18
       (row 21). On schematic the weights are set by unit count with impedance-scaled networks, and only each
       weight's fraction by its held current (0.83 to 1.24 of one current per unit). ``make weights`` solves the
       fractions from the filter as built, and chain_sp gives 43.06, 39.19 and 36.94 dB of rejection at typical,
       slow and fast. Held by ``plan:study:sizing``, ``plan:bench:sp``.
   * - 4
     - The composition check cannot see tap order
     - serious
     - With the lines shorted, rf_in, every tap pin, the stubs and the termination are one net, so a swap of row_in1
       and row_in2 leaves the netlist and the LVS of fir4 unchanged. The swap drops rejection from 45 dB to 18.7 dB.
     - Lines become two-terminal placeholders with width and length, compared in netgen to 1% with a reference line
       netlist from the design parameters. The swap stays as a planted case.
     - Not built yet. Held by ``plan:check:composition``.
   * - 5
     - The bias chain cannot be drawn as written
     - serious
     - An sg13_lv_nmos mirror only sinks current, and an npn13G2 reference needs current from VCC. A PMOS turnaround
       has 0.26 to 0.30 V (VBE 0.90 to 0.94 V at wcs), and a 200 µm by 0.5 µm sg13_lv_pmos loses 9% at mos_ss. 2 kΩ
       base feeds cut stage current by 10 to 18%, unequally across taps.
     - NMOS reference and mirror, PMOS turnaround at most 0.15 V overdrive at ss, npn references at stage density.
       Feeds, the reference's included, scale inversely with area. Headroom at slow is listed here before layout.
     - On schematic in tap_bias and out_amp (the weighting amplifier document). The PMOS turnaround has 0.144 V of
       headroom at slow and runs at 0.129 V of overdrive there (out_amp_op), the only branch of the bias that nears
       its limit. bias_startup settles 1.30 µs after the ramp at slow. Not drawn yet. Held by
       ``plan:cell:tap_bias``, ``plan:cell:out_amp``, ``plan:bench:startup`` and ``fir4:spec:*``.
   * - 6
     - Supply current exceeds 24 mA
     - serious
     - At 3.13 mA per stage the collectors alone draw 22.5 mA typical and 25.8 mA fast. Reference diodes raise this
       to about 29 mA typical and 33 mA fast, and the rppd-fed reference runs 15% high at fast.
     - Budget held at fast with every reference and mirror branch, against a 20 mA target. Stages of equal current
       share one reference, and small devices run near 0.75 mA per emitter.
     - On schematic, with every branch: chain_op gives 17.03 mA at typical and 19.25 mA at fast, within the 20 mA
       target. The drawn three-stage row alone draws 24.5 mA at fast (row_op) and is redrawn in step 6. Held by
       ``plan:bench:op``, ``plan:cell:tap_row`` and ``fir4:spec:*`` (supply_current).
   * - 7
     - Filter port µ hides an unstable W-amp
     - serious
     - At fast, k = 0.82 at 140 GHz. One two-stage W-amp shows µ = 0.59 at 132 GHz with the filter's port µ at 1.2.
     - The least µ of the filter and of each W-amp at its own pins, 1 to 300 GHz, with every stage stabilised.
     - On schematic. The least µ of each W-amp at its own pins (wamp_sp_tap1 to 4), of the output amplifier
       (out_amp_sp) and of the filter (chain_sp) is 1.04 to 1.06 from 0.1 to 300 GHz at every corner, with and
       without the supply lead. The stab bench on extracted cells is not written. Held by ``plan:bench:stab`` and
       ``fir4:spec:*`` (stability).
   * - 8
     - The line model gives the wrong wavelength
     - serious
     - Under oxide and nitride a 17 µm TopMetal2 line has εeff 3.34 and Z0 46.2 Ω, against 2.95 and 50.5 Ω uncovered
       (Hammerstad and Jensen, and scikit-rf's MLine). Lines drawn to the uncovered model are 6.5% long, so the null
       lands near 99.5 GHz and rejection at 105 GHz is 17 dB.
     - A closed-form cover correction. The uncovered case is compared with MLine to 2%, the covered case with a
       test-side quasi-static solve at one width. 50 Ω is then about 14.3 µm and 70.7 Ω about 5.6 µm.
     - The cover correction of ``runtap.models.line_model``. From 2 to 17 µm it lies within 0.52% in Z0 and 0.93% in εeff
       of a test-side quasi-static solve, and the uncovered model equals scikit-rf's MLine. At 140 GHz 50 Ω is
       15.58 µm and 70.7 Ω 6.38 µm (the lines document, ``make lines``).
   * - 9
     - A constant line resistance moves the null
     - moderate
     - A flat 1.1 dB/mm in place of the √f skin-effect shape moves the null depth from 44 dB to 39 dB.
     - An R–L skin-effect branch in the RLGC ladder, fitted from 90 to 200 GHz.
     - The R–L skin branch of every emitted ladder, fitted within 2% in R from 90 to 200 GHz, and the ladder and
       meander cases of ``make line-proofs`` (the lines document). The null itself is not rerun here.
   * - 10
     - A fault whose build fails counts as no catch
     - moderate
     - termination_open cut at the top level leaves a path end touching nothing, so the tracer stops the build and
       signoff scores no catch. delay_short has the same risk if the shortened section misses its tap.
     - termination_open cuts the rppd contact inside rterm with the pins unchanged and remakes only the GDS.
       delay_short keeps its end points. The tracer's refusal has its own test.
     - termination_open is built: it stops rterm's Metal1 on the a side at the stacks with the pins unchanged, its
       build is ``make -B gds``, and signoff's faults check sees LVS of rterm fail on it (the lumped primitives
       document, Extraction). delay_short and the tracer are not built yet (``plan:fault:delay_short``,
       ``plan:check:composition``).
   * - 11
     - delay_short on the first section is barely caught
     - moderate
     - Shortening section 1 by 10% moves only the smallest-weight tap and leaves 29.8 dB. Sections 2 and 3 give 24.1
       and 24.8 dB.
     - The fault shortens the second section.
     - Not built yet. Held by ``plan:fault:delay_short``. Tap 1 is not the smallest in the provisional row, so the
       section is checked again once the sizing study sets the weights.
   * - 12
     - The area stretch row is likely missed
     - moderate
     - At ITF widths with 3w spacing the lines alone cover about 0.57 mm², and three bands of 1.1 to 1.2 mm give
       1.2 to 1.4 mm² against the specification's 800,000 µm² area limit.
     - A floor plan with an area figure before layout, Wilkinsons inside the meander band, short high-impedance
       stubs. The row may stay unmet, listed with its best figure.
     - Not built yet. Held by ``plan:cell:fir4``. Area is a stretch row and has no pending key.
   * - 13
     - Eight-unit averaging breaks the supply limit
     - not graded
     - Four taps of eight 0.75 mA units draw 24 mA, the single-unit earlier stages 6 mA and an eight-unit reference
       6 mA, so 36 mA typical and about 41 mA fast against the specification's 24 mA supply limit. With the earlier
       stages at 10% sigma the tap variance still falls only to 71%.
     - A suggested fix sets each stage's collector current by DC feedback from a sense resistor in its VCC feed. It
       changes the plan and needs its own design review first.
     - Fixed on schematic by the revised plan: one stage per tap of 1, 6, 6 and 2 units, its current held by an
       error amplifier on a sense resistor. The kit's 40-sample Monte Carlo holds 30 dB in every sample at typical,
       slow and fast (worst 32.63, 31.97 and 30.51 dB in chain_mc, chain_mc_slow and chain_mc_fast), and chain_op
       draws 19.25 mA at fast, so the two rows hold together before extraction. Held by ``plan:bench:mismatch``,
       ``plan:bench:op`` and ``plan:cell:tap_row``.
   * - 14
     - Touching same-net lines pass every check
     - not graded
     - Two same-net TopMetal2 lines that touch or cross pass DRC, LVS, the tracer and every bench.
     - The tracer refuses two paths or legs that touch or come closer than the line models assume, except at declared
       joints, with a planted crossing.
     - Not built yet. The rule goes with the tracer and composition check in ``plan:check:composition``.
   * - 15
     - Wiring inside active cells has no inductance
     - not graded
     - Magic extracts R and C only, so wiring inside a cell has no inductance in any simulation. A 30 µm run is
       about 9 pH, or 8 Ω at 140 GHz.
     - RF runs inside extracted cells kept to about 5 µm, longer runs drawn as top-level traced lines.
     - Open, and present in the drawn row. Base runs from the MIM are about 11 µm to the first unit and 40 µm to the
       farthest unit of the five-unit tap. ``make returns`` measures the collector runs of tap 3 at 10.0 to 27.4 µm
       and the emitters' path to the gnd pin at 141 to 170 µm. In stage_wiring most of the 2.2 dB that 3 pH of
       emitter takes at typical is the change from MSG to MAG, since abs(S21/S12) rises from 9.28 to 9.40 dB. The
       drawn rail's 20 to 50 pH takes 4.7 to 6.2 dB. The fix is held by ``plan:cell:tap_row``, ``plan:cell:fir4``
       and ``plan:check:wiring``.
   * - 16
     - An ideal VCC source hides supply coupling
     - not graded
     - An ideal VCC hides the bypass capacitors and supply coupling. A 0.5 nH lead is 440 Ω at 140 GHz and resonates
       near 2 GHz with twelve 1 pF bypasses.
     - Every RF testbench puts a stated supply-lead inductance and resistance in series with VCC.
     - Not built yet (``plan:bench:sp``, ``plan:bench:noise``, ``plan:bench:startup``). The DC row_op is not affected.
   * - 17
     - W-amp weights do not follow the unit count when both ports are matched
     - serious
     - A W-amp matched to M·Z0 and 50 Ω has a gain near its MAG whatever its size, and 8 : 6 : 10 : 8 built so
       gives 20.2 dB on a lossless line.
     - Networks impedance-scaled by n̄/n, tap k loading the line with M·Z0·n̄/n_k, weights solved from the
       W-amps as built.
     - On schematic (runtap.cells.wamp). The weights at 105 GHz rise with the unit counts of 1, 6, 6 and 2, from about
       −9.4 dB to −0.8, +1.6 and −5.5 dB in the samples of chain_mc, and ``make weights`` solves their fractions
       from the whole filter as built. Tap 1's stubs are held at 80 Ω,
       so its network is not an exact scaled copy. The planted fault emitter_halved is not added. Held by
       ``plan:fault:emitter_halved`` and ``fir4:spec:*``.
   * - 18
     - The slow-corner gain budget assumed the wrong bias
     - serious
     - MAG at hbt_wcs falls to 4.0 dB at 0.375 mA and VCE 0.85 V, where the simplest feedback leaves it, so the
       core and two output stages give about 4.8 dB at slow.
     - Fewer units near 0.75 mA, an error-amplifier feedback that keeps VCE near 1.0 to 1.1 V, or a third output
       stage, weighed with the Monte Carlo rerun.
     - On schematic: 15 units at 0.65 to 0.67 mA for a fraction of 1 and the error amplifier at a VCE of 1.07 V
       (wamp_forms) with two output stages give 5.21 dB at slow in chain_sp. Not extracted. Held by
       ``plan:bench:sp`` and ``fir4:spec:*`` (gain).
   * - 19
     - The 5 µm wiring rule cannot hold vertically and a 2D check cannot see it
     - moderate
     - TopMetal2 lies 9.73 µm above Metal1, so every port climbs about 10 µm, and a tap of many units cannot lie
       within 5 µm of one port.
     - The rule is lateral, to the foot of a declared via stack, each stack gets a closed-form inductance, and each
       unit has its own ports joined by traced buses.
     - Not built yet. Held by ``plan:check:wiring``, ``plan:cell:tap_row`` and ``plan:check:composition``.
   * - 20
     - The output amplifier's base feeds lost their matched drop
     - moderate
     - With β of 370 at slow, a 2 mA stage on a 2 kΩ feed from an unloaded diode reference runs 28% low.
     - Each reference diode fed through the same scaled resistance as the stage it biases.
     - On schematic in out_amp: each stage of two units is fed through 2 kΩ and its one-unit reference through
       4 kΩ, and runs at twice the reference's current plus 3 to 6% of Early effect at the three corners
       (out_amp_op, the weighting amplifier document). Held by ``plan:cell:out_amp``.
   * - 21
     - The emitter return of the drawn tap row is invisible to extraction
     - serious
     - All emitters return through Metal1 rails 171.6 µm by 1.4 µm and one gnd pin in a corner. A resistive reduction
       of that Metal1 gives 9.60 mA for the row at typical against 17.42 mA without it, and weights of
       4 : 2.59 : 3.90 : 3.16 for 4 : 3 : 5 : 4. Magic extracts no wire resistance to an npn13G2, so the extracted
       row_op shows the drawn currents.
     - A pending row whose reason starts with 'tool:' names the missing resistance, and ``make check-wiring`` stands
       in for it with an emitter return resistance limit. Every emitter ties to the ground plane beside its device,
       and the row is redrawn in build step 6.
     - Measured, not fixed. ``runtap.checks.emitter_return`` (``make returns``) reduces a mesh of the drawn gnd net to
       each emitter, 20.2 to 23.3 Ω to the gnd pin and 7.8 to 10.9 Ω to the Metal1 under it for the last stage,
       with the pin's stack compared with its closed form in the project's tests. row_return at typical gives
       9.54 mA with the rails (4 : 2.60 : 3.93 : 3.18) and 4.01 mA with the pin's stack as well (the tap row
       document, Emitter return). Held by ``plan:tool:npn_wire_resistance``, ``plan:check:wiring`` and
       ``plan:cell:tap_row``.
   * - 22
     - The null moves with every delay error that no budget holds
     - serious
     - The null is a simple zero. A common delay error of 0.5% leaves 34.9 dB at 105 GHz and 1.25% leaves 26.7 dB.
       Meander leg coupling, the slit Metal1 ground and the Wilkinson's arm ends 6 µm apart were never computed, and
       the kit's one ITF moves no dielectric over the corners.
     - A delay budget at the 0.1% level, every effect above it modelled or designed out, and the filter reported with
       every line's εeff moved by the dielectric's spread.
     - Computed, and the budget misses. ``make delay-budget`` gives every effect's delay change (Lines document,
       Delay budget). Leg coupling and the finite slit ground are designed out to 0.072% each by the meander's
       spacing rule and a ground of ten substrate heights. The unmodelled effects sum to 1.61% of a section against
       0.3%, mostly the spread of two published bend models and the T-junctions' reference planes, which the
       schematic filter's line network leaves out. The Wilkinsons' arms are not common to every tap's path (row 31). The sections' length
       is solved on the schematic filter at the three corners (``make weights``), and no bench moves the filter's
       εeff yet. Held by ``plan:study:delay_budget`` and ``plan:bench:sp``.
   * - 23
     - The trim range was sized for mismatch alone
     - moderate
     - Re-centring the null after a 1.25% delay error needs about 18% more or less weight on one inner tap.
     - The trim range covers the mismatch spread plus the dielectric's spread.
     - Not built yet. The process specification's spread of 0.1 in εr moves every section by 1.1% and needs up to
       8.5% of one tap's weight in the least change of all four (Lines document, Dielectric spread). tap_bias has
       four trim sinks of 0.05 mA per unit on schematic, and no trim bench moves εeff. Held by ``plan:bench:trim``.
   * - 24
     - Nothing reads the drawn geometry back
     - serious
     - The Wilkinson's second arm drawn at twice its offset, its port p2 moved, and a meander's legs mirrored passed
       every test, because the model and the drawing both came from the plan.
     - Each line primitive's model takes its width and length from the TopMetal2 paths read back from the written
       GDS, and read geometry that differs from the plan is an error.
     - Built for the primitives. ``runtap.checks.tracer`` writes each microstrip, meander and Wilkinson cell to a GDS
       stream, reads its TopMetal2 paths back with klayout.db and matches them to the plan within one grid step
       (5 nm), and every port must lie on its own path end of its width. The models are written from the read
       paths. The project's tests read every gallery part back, and the planted fault wilkinson_arm_moved (the
       lower arm 1 µm south) is caught by ``make passives`` in signoff's faults check. The top-level line network,
       touching lines and lines closer than the models assume are held by ``plan:check:tracer`` and
       ``plan:check:composition``.
   * - 25
     - Meander legs couple enough to move the null by more than 1 GHz
     - serious
     - A four-leg meander of the 50 Ω line at three widths of spacing is 1.48% short at 105 GHz against a straight
       line of the same length, which leaves about 25 dB of rejection.
     - The meander modelled as a coupled multiconductor line, or drawn so that the coupling stays under 0.1% of a
       section, and each section's length set by its phase at 105 GHz.
     - Designed out. A quasi-static solve of n strips and the modal two-port (``make delay-budget``, checked against
       the folded pair's closed form) put a four-leg section at three widths 1.28% short at 105 GHz, with the
       primitive's longer leads. The meander refuses
       a spacing under 35 substrate heights and more than eight legs, where the worst delay change over leg lengths
       is 0.072% (Lines document, Coupled meander). The schematic filter's sections are set by the null at 105 GHz
       (``make weights``). The test suite solves one row of the table again.
   * - 26
     - The untrimmed Monte Carlo row fails at both extreme corners once the planned via stacks and unit buses are in
     - serious
     - With 1.52 Ω and 5.1 pH per unit at base and collector, 0.3 Ω and 1.5 pH at the emitter and centre-fed
       TopMetal2 buses at 7 µm pitch, and the weights re-solved for the corners' mean, the nominal rejection is 43.6,
       34.0 and 34.9 dB at typical, slow and fast, and the worst of the kit's 40 samples is 29.0 dB at slow and
       28.4 dB at fast. Tap 1's single unit has the largest weight spread.
     - The schematic, the weight solver and every bench carry the stacks, the bypass inductance and the buses before
       layout. The solver maximises the worst corner's rejection, tap 1 gets enough units for its mismatch, and the
       target before layout is a worst sample of 32 dB at every corner.
     - Fixed on schematic. Every cell carries its planned stacks, buses and bypass leads (``runtap.cells.planned``,
       the weighting amplifier document, Planned parasitics), with 1.415 Ω and 5.51 pH at base and collector and
       0.264 Ω and 1.20 pH at the emitter. ``make weights`` maximises the worst of the three corners with and without
       the supply lead, and its linear program has tests in both orders, with a changing worst case and with garbled
       input. Tap 1 has two units. It still carries the largest share of the null's spread, 41 to 43% against 29 to 31% for
       tap 2 and 19 to 22% for tap 3, where one unit carried about 55% by an estimate from the nominal outputs.
       The kit's 40 samples hold 44.44, 41.28 and 46.87 dB at worst at typical, slow and fast (chain_mc,
       chain_mc_slow, chain_mc_fast). After extraction the row stays with ``fir4:spec:image_rejection_mc``.
   * - 27
     - The vcc rail is part of every W-amp's RF network
     - serious
     - The sense node reaches vcc through 24 to 176 Ω and the comparator's PMOS capacitances. With the estimated
       TopMetal1 rail at half its length, the rejection at typical falls from 43.06 to 26.62 dB (chain_sp).
     - A local RF bypass at each W-amp's vcc pin inside its cell, the rail drawn as a traced path, and the sp bench
       repeated at 0.5 and 1.5 times the rail's length.
     - The bypass and the rail variants are built. Each W-amp bypasses its vcc pin with 3 pF at n̄, and the rail at
       0.5 and 1.5 times its length moves the rejection by at most 0.87 dB at any corner (chain_sp_rail_half and
       chain_sp_rail_long against chain_sp). With a 1 pF bypass it moved it by 5.32 dB at typical, in a run before
       the last. The traced rail stays open in ``plan:check:tracer``.
   * - 28
     - The bypass MIMs' series inductance is in no model
     - moderate
     - Magic extracts no inductance and cap_cmim has none. 2 pH in series with every bypass MIM moved the rejection to
       25.8, 23.2 and 28.2 dB before the weights were re-solved, and the 1.6 pF bypasses of taps 2 and 3 resonate near
       89 GHz with it.
     - Each bypass MIM gets a closed-form series inductance in the composition, and is sized or split so that it
       resonates above 200 GHz or its inductance is part of its network.
     - Fixed on schematic. Every bypass MIM has a closed-form lead (rise and via field, 1.45 to 1.51 pH) and is
       split into MIMs of their own lead until each resonates above 200 GHz (203 to 274 GHz). The closed form of
       its via field is 14% under a filament sum, a listed miss of the test suite.
   * - 29
     - The passband is not centred on 140 GHz
     - moderate
     - S21 peaks 0.97 dB above its value at 140 GHz at 133.5 GHz at typical, and 2.33 dB above it at 131.8 GHz at
       fast.
     - The sizing study holds S21's maximum between 135 and 145 GHz at every corner.
     - Fixed on schematic. The W-amps' networks and the output amplifier were retuned, and S21 peaks at 136.23,
       135.38 and 137.28 GHz at typical, slow and fast (chain_sp). The margin at slow is 0.4 GHz, and it cost the
       plan's 5 dB gain target at slow, missed at 4.78 dB (Sizing attempts in the weighting amplifier document).
       ``plan:study:sizing`` takes the three targets up together.

   * - 30
     - The delay budget judged the filter on a lossless line
     - serious
     - The budget's figures (0.3% of common delay error for 40 dB, 27.8 to 28.3 dB untrimmed after the dielectric's
       spread, 8.5% of one tap to re-centre) come from a lossless line with M = 4 and no amplifier. The filter as
       built falls by about 20 dB from 140 to 105 GHz outside the null. With every section scaled in chain_sp,
       ±1.1% leaves 42.4 dB or more at every corner and ±2.7% leaves 34.9 dB at slow, so the spacing rule of
       35 substrate heights came from the wrong figure.
     - The allowed common delay error comes from the filter as built, at each corner, against the 32 dB target,
       and the lossless figures stay only as the null's own depth. The spacing rule is derived again.
     - Open. Built by the serpentine issue (the delay line as one coupled serpentine) and held by
       ``plan:study:delay_budget``.
   * - 31
     - The floor plan behind every schematic figure cannot be drawn
     - serious
     - The W-amps sit at a 300 µm pitch, but two adjacent sections folded at 340.55 µm need a tap pitch of at least
       681 µm. There the W-amp and tree lines grow to 354 and 695 µm, the slow peak falls to about 134.6 GHz and
       the rejection to 41.7, 39.6 and 44.1 dB until the weights are solved again. The tree lines alone at 695 µm
       take typical from 63.4 to 46.7 dB, because each W-amp's output impedance differs with its unit count.
     - The tap pitch and every line length come from the drawn delay line and floor plan. The serpentine's taps
       sit at the matched row's pitch, its legs are modelled as coupled lines, and the weights are solved on the
       drawn network.
     - Open. Built by the top level's issue (the line network drawn and traced) and held by ``plan:cell:fir4`` and
       ``plan:check:tracer``. The fourth part's reading that equal lines from the W-amps add only a common delay
       is wrong for the same reason, and so is the reading that the Wilkinsons' arms cost every tap the same
       phase (Lines document, Delay budget).
   * - 32
     - The four trims are one shared knob
     - serious
     - Each trim gate was tied through 25 kΩ to tap_bias's master gate, which also biases the output amplifier.
       Driving trim1 alone to 0 V moved the supply current from 17.29 to 14.80 mA at typical, and to 1.2 V, to
       20.70 mA at typical and 23.77 mA at fast.
     - The trims get a reference apart from the output amplifier's, a bench drives each pin over its range, and the
       supply current at the calibrated setting is reported at fast.
     - Fixed on schematic. Each trim has its own reference branch (row 37). trim_pins drives each pin from 0 to
       0.8 V at every corner, with and without the supply lead, and the report refuses a change of 1% or more in
       any other tap or output stage (Trim pins in the weighting amplifier document). The supply current with every
       pin at its raising end is given at fast there too.
   * - 33
     - The planned via stacks leave out the Via1 at every device terminal
     - serious
     - npn13G2's base and collector pins are on Metal1 and its emitter strap lands through Via1, which the planned
       stack does not count. With the drawn unit's Via1 counts the branches are about 3.1, 3.5 and 2.5 Ω against
       the planned 1.415, 1.415 and 0.264 Ω.
     - The stacks start at each terminal's own pin layer and count every via layer with the drawn unit's via counts,
       and the emitter's tie-down is a via array.
     - Open. Built by the top level's issue and held by ``plan:cell:tap_row`` and ``plan:check:wiring``.
   * - 34
     - An allowance taken as the scaled rejection less the Monte Carlo margin in dB brings back the lossless error
     - serious
     - Subtracting the margins (62.09 − 43.18, 57.77 − 39.00 and 57.81 − 45.92 dB) asks the scaled sp run to reach
       50.9, 50.8 and 43.9 dB, which leaves an allowance under 0.5% at slow, while the slow Monte Carlo with every
       section scaled holds 37.38 dB at +1.1% and 31.65 dB at +2.7%.
     - The allowance is the largest common error, of either sign, at which the kit's 40-sample Monte Carlo of the
       scaled filter holds 32 dB in every sample and S21's maximum stays within 135 to 145 GHz, at each corner.
     - Open. Built by the serpentine issue and held by ``plan:study:delay_budget``.
   * - 35
     - delay_short is not caught by the rejection
     - serious
     - With the second section at 0.9 of its length the rejection is 37.25, 34.08 and 40.62 dB at typical, slow and
       fast, so spec:image_rejection would miss the fault.
     - The fault is caught by length: the traced network against the design's reference network, each line to 1%,
       with a failure that names the section.
     - Open. Built by the top level's issue and held by ``plan:fault:delay_short``.
   * - 36
     - The drawn top level leaves out the W-amps' own lines, and a tap feed moves the tap load
     - serious
     - The eight W-amp stubs and the unit buses were missing from the drawn top level's list. The scaled stubs of
       taps 2 and 3 are 38.0 and 47.6 µm wide, over the line primitive's 30 µm, and a 50 Ω feed of one line width
       from the tee to tap 1 turns its 675 Ω load into 443 Ω at −49°.
     - The top level holds the stubs, buses and MIMs, stubs stay within the primitive's width, and the tee meets
       the W-amp's input network directly.
     - Open. Built by the top level's issue and held by ``plan:cell:fir4``.
   * - 37
     - One master shared by the four trims still couples them
     - serious
     - With the output amplifier's mirrors moved away, trim1 at 0 V would still pull the shared gate from 0.515 to
       0.463 V and move taps 2 to 4 by about 2% (hand calculation).
     - Each trim has its own reference branch, or a gate that only its own pin drives.
     - Fixed on schematic. Each pin is the gate of its own reference, a 2 µm finger fed from vcc through 29.8 kΩ,
       and of its tap's sink, and reaches nothing else (``tests/test_tap_bias.py``). In trim_pins every other tap
       and both output stages move by at most 0.012% over every pin's range at every corner.
   * - 38
     - A serpentine modelled section by section drops the coupling across each tap
     - serious
     - Legs on either side of a tap lie at the same spacing as the legs within a section, but a two-port per
       section has no port at the tee, so two of the five coupled pairs vanish. At three widths of spacing, one
       section folded as two legs moves +0.45% and as six legs −1.68%.
     - The serpentine is one multiport with a port at each tap and at both ends, built beyond nearest neighbours,
       and compared with the quasi-static solve as tap voltages with the W-amp loads on.
     - Open. Built by the serpentine issue and held by ``plan:study:delay_budget``.

The hand analysis (Hand analysis document) bears on two points of the plan. On a lossless constant-Z0 line with M = 4,
equal weights leave the four taps at 0.649, 0.540, 0.514 and 0.411 of the EMF at 105 GHz (equations 4.3 to 4.6), so
the null is finite and the plan's tap weights must differ. The dissertation's W-amp model has an available gain of
g_m² R_o/(4 r_b ω² C_be²) whatever its matching networks, unchanged when n units scale g_m, R_o, r_b and C_be
together. This is the hand form of row 17 (a W-amp matched at both ports has the same gain at every size).
