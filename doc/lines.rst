Lines
=====

Design
------

Every line of the filter is a microstrip on TopMetal2 (3.0 µm thick, 0.011 Ω/sq) over a Metal1 ground (0.42 µm,
0.110 Ω/sq), 9.73 µm below it. The oxide around TopMetal2 reaches the strip's top, and 0.4 µm of nitride covers it.
These values are read from the kit's ITF file by ``runtap.kit.stack``, never typed in. ``runtap.cells.lines`` draws the
primitives and ``runtap.models.line_model`` gives their models. Passives come from these closed-form models, and no field
solver was used.

.. list-table::
   :header-rows: 1

   * - primitive
     - parameters (µm)
     - drawn
   * - ``microstrip``
     - width, length
     - one straight path along +x
   * - ``meander``
     - width, length, spacing, legs, leads
     - vertical legs of equal length, joined alternately at the top and the bottom, with a lead along y = 0 at
       each end

Each line is a GDS path on TopMetal2 with flush ends, so that its spine and width can be read back.
The Metal1 ground strip under it reaches ten substrate heights (97.3 µm) beyond each edge of the strip and is tied
to the substrate by ptap rows along its long edges. A narrower ground slows the line (under Delay budget). Metal1 wider than 30 µm needs slits (Slt.c), so the ground keeps
a solid band 26 µm wide centred on the line, and beyond it carries rows of 2.8 µm slits every 14 µm that follow the
line, cut into pieces of 16 µm with 2 µm bridges. In a meander the band narrows so that one row of slits fits between
the legs, and the leads are long enough that the outer legs keep the same margin of ground. The slits run along the return current. Lines wider than 30 µm are refused, because TopMetal2 would need
slits too. Each primitive returns its cell, its ports and its SPICE
subcircuit (ports ``a b g``).

.. list-table::
   :header-rows: 1

   * - port
     - position
     - faces
   * - a
     - the origin
     - west (180°)
   * - b
     - the far end on y = 0
     - east (0°)

A width below TopMetal2's minimum of 2.0 µm (TM2.a), a width or length off the 0.005 µm grid, a meander spacing
below 35 substrate heights (340.55 µm), an odd number of legs or more than eight, a lead shorter than half the width
and the ground's margin, or a length too short to give every leg two widths between its bends is refused with
``LayoutError``, which names the parameter and the limit. The spacing and the leg count are the range over which
leg coupling was computed and found under 0.1% of a delay section (under Coupled meander).

Geometry read back
------------------

A primitive's model is written from its drawing, not from its plan. After drawing, ``runtap.checks.tracer`` writes the
cell and its children to a GDS stream, loads it again with klayout.db and reads every TopMetal2 path (spine in µm,
width, ends). The read paths are matched to the plan's: each planned path must have a read path of the same number
of points whose points and width lie within one grid step (0.005 µm) of it, and no read path may be left over.
Every port must lie on its own end of a read path of its width. A mismatch is refused with ``LayoutError``, which
names the offset and both paths. The microstrip's ladder takes the read path's width and length. The meander's
ladders and bend tees take the read spine's straights, which are its segments less half a width at each bend. The
Wilkinson combiner reads its feed and each arm separately, in the same way. A path with extended or round ends is
refused, because no line model takes it.

This is the first part of the tracer. The filter's top-level lines, and lines that touch or come closer than the
models assume, are not read yet.

Model
-----

The uncovered line follows Hammerstad and Jensen ("Accurate Models for Microstrip Computer-Aided Design", the
sections on impedance, effective dielectric constant and strip thickness). The cover is added as a partial-capacitance
correction. The air capacitance that the strip's thickness adds over a thin strip lies beside the strip, so it takes
the permittivity of the oxide there. Above the strip's top, the thin strip's upper share of the air capacitance takes
each layer in proportion to exp(−2z/h) over its height z above the strip, the weighting of the embedded-microstrip
formula in "Signal Integrity Issues and Printed Circuit Board Design" (Brooks, the section on embedded microstrip),
to which the correction reduces for one cover of the substrate's own permittivity. The split of the capacitance into
these shares is this project's, and no published formula gives it.

Dispersion of εeff follows Kirschning and Jansen ("Accurate model for effective dielectric constant of microstrip
with validity up to millimetre-wave frequencies"), with the covered static value in place of the uncovered one. Z0
disperses as Hammerstad and Jensen give it. Conductor loss comes from Wheeler's incremental inductance rule applied to
the strip's and the ground's surfaces, with the surface impedance of each metal from its RPSQ and its thickness.
Metal1 is 1.45 skin depths thick at 140 GHz, so its surface impedance is taken for a metal of finite thickness. The
same rule gives the internal inductance, which raises εeff from β above the static value (3.454 against 3.357 at
15.58 µm and 140 GHz, in the tables under Widths).

The dielectric loss tangent is not in the kit's files. The model takes 0.005 for oxide and nitride, the upper bound
measured on fused silica with planar on-wafer lines from 320 MHz to 325 GHz ("Measuring the permittivity of fused
silica with planar on-wafer structures up to 325 GHz", NIST, abstract). At 140 GHz it adds 0.11 dB/mm to a 50 Ω
line (the difference of the two loss columns under Widths).

Discontinuities use closed-form models:

.. list-table::
   :header-rows: 1

   * - discontinuity
     - source
     - form
   * - right-angle bend, unmitred
     - Kirschning, Jansen and Koster, "Measurement and computer-aided modeling of microstrip discontinuities by an
       improved resonator method"
     - series L, shunt C, series L, with reference planes at the edges of the corner square
   * - open end
     - Kirschning, Jansen and Koster, "Accurate model for open end effect of microstrip lines"
     - an added length
   * - T-junction
     - Hammerstad, "Computer-aided design of microstrip couplers with accurate discontinuity models"
     - lines to the reference planes, turns ratios of the main arms and a shunt susceptance

The bend and T-junction models take the oxide's εr 4.1 for the covered stack. The bend's inductance is negative below
W/h of about 1.44, as the published model gives it, which ngspice takes in .ac and .noise. Path corners in GDS are
square, so the unmitred bend is the one drawn.

Emission to ngspice
-------------------

A line is emitted as a ladder of symmetric T-sections with at least 40 sections per guided wavelength at 200 GHz.
Each series branch is R and L in series with a parallel R–L skin branch, and each shunt branch is C in parallel with a
series R–C loss branch. The elements are fitted to the model's R, L, G and C at 23 frequencies from 90 to 200 GHz,
with L and C weighted 30 times above R and G because the null depends on phase. The ladder's resistors carry the
line's thermal noise. The fit ends in Gauss-Newton steps in plain floating point with exactly rounded sums, until
the gradient of the weighted errors vanishes. A least-squares search that stops on a change of its cost leaves the
skin branch, whose direction is flat, undecided in the seventh digit, and each machine's BLAS kernels then write
other netlists. The steps reach the same elements from every start within 4e-14 of each other (the OpenBLAS
kernels Haswell, Sandybridge, Nehalem and Prescott, one or eight threads, and numpy with and without its AVX2
kernels, on every width that cells/ holds, on an AMD EPYC without AVX-512), so the netlists came out as the same
text with every kernel tried, and the test suite holds the steps to one point from three starts. OpenBLAS's
AVX-512 kernel (SkylakeX) could not be run on that machine. The
other remedy, a comparison of the netlists that takes numbers within two units of their last digit as equal, was
not taken, because the benches would then still simulate a netlist that depends on the machine that wrote it.
Each subcircuit states the largest fit error of R, L, G and C over the band. In the
subcircuits that the gallery's primitives return and that ``make line-proofs`` writes (2.0, 6.38 and 15.58 µm) these
are at most 1.4% in R, 0.1% in L, 5.7% in G and 0.2% in C. A meander is emitted as ladders of its straights
joined by the tees of its bends, both from the read spine. Every subcircuit states that no field solver was used.

Widths
------

At 140 GHz the model gives 50 Ω at 15.58 µm and 70.7 Ω at 6.38 µm, for \|Z0\| with the skin effect's internal
inductance. The static widths, which leave that out, are compared with the quasi-static solve in the last table of
this document (15.09 and 6.03 µm against 15.08 and 5.99 µm). Design review finding 8 gave about 14.3 µm and 5.6 µm,
and 15 µm and 6 µm by a finer solve. The figures below were written by ``make line-proofs``.

.. include:: line_figures_table.rst

Proofs
------

``make line-proofs`` (``python -m runtap.benches.line_proofs``) builds one ngspice deck and fails unless every comparison
lies within its bounds. Each case is driven from both ports by 2 V behind 50 Ω, and the largest \|S − S_model\| over
S11, S21, S12 and S22 and the phase error of S21 are compared with the model's exact line ABCD.

.. list-table::
   :header-rows: 1

   * - case
     - compared with the model
     - bounds
   * - ltra105, ltra140, ltra200
     - a 1 mm 50 Ω line as an ngspice LTRA line with the model's R, L and C at that frequency
     - 1e-4, 0.01°
   * - ladder
     - the same line as its emitted ladder
     - 5e-3, 0.3°
   * - meander
     - a 70.7 Ω meander of 1400 µm, four legs, spacing 341 µm, leads of 110 and 130 µm, drawn and read back, as the
       emitted ladders and bend tees
     - 5e-3, 0.3°

ngspice's LTRA refuses a line with R, L, G and C all nonzero ("Nonzero G (except RG) line not supported yet"), so
the LTRA cases set G to zero in both the deck and the model, and the ladder cases carry the dielectric loss. The LTRA
bound catches a factor of 2 in R, L or C on 1 mm by more than ten times. The ladder's error is its discretisation and
its fits. The fitted C departs from the model's by up to 0.2% across the band, because one shunt branch follows
both the loss and the dispersion of C.

.. include:: line_proofs_table.rst

The planted faults below are ``[[fault]]`` entries of ``signoff/fir4.toml``. Each is a patch in ``tests/faults/``
that signoff applies to a copy, and ``make line-proofs`` must fail on each.

.. list-table::
   :header-rows: 1

   * - fault
     - change
   * - line_width_doubled
     - every ladder takes the elements of a line twice as wide
   * - line_ports_swapped
     - the ladder's subcircuit lists its far port and its ground in each other's place
   * - ladder_sections_few
     - 4 sections per wavelength at 200 GHz instead of 40

The uncovered model equals scikit-rf's MLine (Hammerstad and Jensen with Kirschning and Jansen) at 2.0, 6.38, 15.58
and 40 µm, and the test holds it to 2% in Z0 and εeff at 105, 140 and 200 GHz. The covered model is held to 1% of a
test-side quasi-static solve at 15 µm (finite differences on the ITF cross-section, half domain, grounded box). The
solve checks itself by a grid refinement and a doubling of its box, each of which must move Z0 and εeff by less than
0.5%. The tables below were written by ``make lines`` (``python tests/line_model_table.py``). The last column of the
first is the larger of the solve's two changes, and the second gives the static widths by bisection on each.

.. include:: line_model_table.rst

Coupled meander
---------------

Adjacent legs of a meander are coupled lines. The meander's model neglects that coupling, so the primitive is drawn
only where the coupling moves a delay section by less than 0.1%. The coupling is computed apart from the model. The
test-side quasi-static solve (``tests/quasistatic.py``) gives the Maxwell capacitance matrix C of n parallel
TopMetal2 strips over the ITF stack, and C0 with every dielectric replaced by vacuum, so that L = µ0 ε0 C0⁻¹. The
meander's two-port follows from the modal solution of L C over one leg's length, with the legs joined in series at
alternating ends by uncoupled lines of one pitch and an uncoupled lead at each port (``tests/multiconductor.py``).
Its transmission phase, in the impedance of one strip alone, is compared with that of a straight line of the same
centreline length. Bends are left out of this comparison and budgeted on their own.

The modal solution is checked against a closed form. Two legs joined at their far ends form a C-section, whose far
join is open to the even mode and a short to the odd mode. The table gives the largest difference between the two
impedance matrices, relative to the largest element, for legs of 500 µm of the 50 Ω line at three widths of
spacing, and the delay change with the mutual terms of L and C doubled, which that agreement resolves many times
over.

.. include:: meander_pair_table.rst

Each case below folds one delay section, a guided wavelength at 140 GHz of its width, with the primitive's shortest
leads. Two legs come out long, because each pair of legs joined at one end acts as a C-section, and more legs come out
short. At three widths of spacing a section of the 50 Ω line moves by up to 1.7% and one of the 70.7 Ω line by up to
10.4%, against a budget of 0.1%.

.. include:: meander_section_table.rst

The spacing rule comes from the worst case over leg lengths. For widths from the narrowest to the widest that the
primitives draw and 2 to 8 legs, the table gives the largest delay change over 60 leg lengths from two widths to a
guided wavelength at 105 GHz, at a spacing of 35 substrate heights (340.55 µm). The solve is repeated on a grid twice
as fine and in a box twice as large, and the table gives the change of the figure for each. Coupling falls only
slowly with spacing, so the rule costs area. One section of the 50 Ω line folded into two legs at the rule stands on
0.285 mm² of ground, against 0.063 mm² for four legs at three widths on the earlier ground of two substrate heights
(the summary under Delay budget). Three sections alone then cover about 0.86 mm², more than the specification's
area row allows, which is a stretch row.

.. include:: meander_rule_table.rst

The tables of this section and the next two were written by ``make delay-budget`` (``tests/delay_budget_table.py``),
which takes about three minutes on four workers. Neither ``make`` nor CI runs it. The test suite solves one row of
the section table again and holds it to the committed figures.

Delay budget
------------

The null is a simple zero, so a common error in the delay sections moves it. The table gives each effect on a
section's delay that the plan names, its change at 105 and 140 GHz as a fraction of the section, and the rejection
that it alone leaves. That rejection is taken on the lossless line with M = 4, every section's delay moved by the
row's figures, and the weights that null 105 GHz there (``runtap.analysis.fir.null_weights``). On that line a common
delay error of 0.25%, 0.5% and 1.25% leaves 40.9, 34.8 and 26.7 dB. An effect is designed out when the drawing keeps
it under 0.1%, and modelled when the filter's benches carry it. Every unmodelled effect must stay under 0.1%, and
their sum under 0.3%.

.. include:: delay_budget_table.rst

The rows were made as follows.

- Leg coupling is the largest figure of the rule table above.
- The finite ground is the drawn microstrip's Metal1, cut across a row of slits, solved against an unbounded plane in
  the same box. Each slit is taken as running the line's whole length, and the silicon under the ITF stack as a
  dielectric of 11.9 (SG13G2 Process Specification, Fig. 1.1.2). A finite ground's share of the return current
  grows only with the logarithm of the box in two dimensions, so the table below gives three boxes, the largest
  reaching 1.2 mm beyond the strip, about a section's length. The earlier ground of two substrate heights slowed the
  line by 0.8% to 1.25%, so it was widened to ten.
- The line model against the solve is the static εeff of both at 15.58 µm (the Widths table), within the solve's
  own change.
- The T-junction at each tap is Hammerstad's model with a 50 Ω side arm, whose lengths run from the side arm's edge
  to the reference planes, as the Wilkinson's arms take them. Each main arm's plane then lies 2.15 µm short of the
  junction's centre, so a section drawn from centre to centre is 4.3 µm short. The schematic filter's line
  network joins the sections at ideal nodes, and the weight solver sets their electrical length, so the drawn
  sections must add the reference-plane lengths. The effect counts as unmodelled until the filter's composition
  carries the T-junction model.
- A section folded into two legs has four right-angle bends. The meander's ladder carries the bend of Kirschning,
  Jansen and Koster, whose reference planes make each corner electrically shorter than the centreline through it. A
  second published model (Gupta, Garg, Bahl and Bhartia, "Microstrip Lines and Slotlines", the section on bends, as
  it is commonly quoted, in the same tee) gives a shorter change. The book itself was not read. The difference is
  listed as unmodelled, because nothing in the project decides between the two. Only sections drawn without bends
  avoid it, which the floor plan decides.
- Each weighting amplifier's load at its tap comes from ngspice on the amplifiers as built on schematic
  (``cells/wamp.spice`` with the bias, the rail and the supply lead) at typical, slow and fast. The loads are put on
  the lossless line, and the row gives the largest change of any section's loaded phase from typical. At 140 GHz
  every section is a whole wavelength and no load moves it. Every bench runs the amplifiers as built at each corner
  and the weights are solved over the corners, so the effect is modelled.
- The schematic filter's sections are set by ``make weights``, which moves their length until the null falls on
  105 GHz, so their phase at 105 GHz is right by construction. A section cut for 270° at 105 GHz is short at
  140 GHz by the dispersion of εeff. The summary gives that error and the gain that it costs.

The Wilkinson combiners' arms are outside this budget. Every tap's path passes two combiners, but their phase is not
common to all taps, because each W-amp's output impedance differs with its unit count (design review, row 31). Their
delay error therefore enters each tap's transfer, and the weights are solved again on the drawn network.

.. include:: ground_table.rst

.. include:: delay_budget_summary.rst

The unmodelled effects sum to 1.61% of a section against 0.3%, so the budget misses by 1.31% and
``plan:study:delay_budget`` stays on ``signoff/pending`` with that figure. The spread of the bend models and the
T-junctions make up 1.36% of it. Without them the sum would be 0.25%.

Dielectric spread
-----------------

The kit's one ITF has no corner of the dielectric. The SG13G2 Process Specification (Rev. 1.2, section 1.1,
Fig. 1.1.1) gives εr = 4.1 ± 0.1 for every oxide of the metal stack and 6.6 ± 0.1 for the passivation nitride. Its
layer thicknesses (section 2.16) are targets without limits, and its area capacitances (section 2.17) carry limits of
about ±20% that do not separate thickness from permittivity, so only the permittivity's spread is taken. The table
moves every oxide and the nitride together in the quasi-static solve (grid 2, box 40) and gives εeff, the delay
change, the untrimmed rejection of the lossless M = 4 design with every section moved alike, and the largest change
of one tap's weight in the least relative change of all four that re-centres the null.

.. include:: dielectric_table.rst

A spread of 0.1 moves every section by 1.1% and leaves about 28 dB untrimmed, under the specification's 30 dB, on a
chip that passes every corner. The trim must cover up to 8.5% of one tap's weight for it, beside the mismatch. The
trim bench, which is not written yet, is to hold this.

Gallery
-------

The cell ``gallery`` holds every primitive at several sizes beside one npn13G2 in its ring, so that LVS has a device.
signoff runs its DRC, LVS and extraction in ``signoff run signoff/fir4.toml``. Each line is labelled once on TopMetal2
at its port a, and the ground strips join the ring's ptap in Metal1 as the net gnd. The lumped primitives and the
dividers sit in a row above the lines ("Lumped primitives and the combiner").

.. list-table::
   :header-rows: 1

   * - pin
     - primitive
     - width (µm)
     - length (µm)
     - spacing (µm), legs
   * - ms1, ms2
     - microstrip
     - 2.0
     - 100, 300
     -
   * - ms3, ms4
     - microstrip
     - 6.38
     - 100, 300
     -
   * - ms5, ms6
     - microstrip
     - 15.58
     - 100, 300
     -
   * - mn1
     - meander
     - 6.38
     - 1200
     - 340.55, 2
   * - mn2
     - meander
     - 15.58
     - 2000
     - 345, 4

Limitations
-----------

- The meander model neglects coupling between legs. The primitive refuses the geometries where that coupling was not
  computed or exceeds 0.1% of a delay section, which makes a folded section's ground about 4.5 times larger than
  before. A coupled model of the meander, which would allow closer legs, is not built.
- The model takes an unbounded solid ground plane. The drawn ground of ten substrate heights moves a line's delay by
  0.072% at most, computed in two dimensions with each slit running the line's whole length. The Wilkinson combiner
  keeps a ground of two substrate heights.
- The two published bend models differ by 0.23% of a delay section per bend, and the project has no calculation that
  decides between them.
- The T-junction is emitted to ngspice only inside the Wilkinson model ("Lumped primitives and the combiner"), as
  its susceptance at the centre frequency and its reference-plane lengths, with the turns ratios taken as one.
- The loss tangent is an upper bound for fused silica, not a figure of the kit's oxide.
- The cover correction was checked against the quasi-static solve at the widths in the table only.
