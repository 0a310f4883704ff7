Lines
=====

Design
------

Every line of the filter is a microstrip on TopMetal2 (3.0 µm thick, 0.011 Ω/sq) over a Metal1 ground (0.42 µm,
0.110 Ω/sq), 9.73 µm below it. The oxide around TopMetal2 reaches the strip's top, and 0.4 µm of nitride covers it.
These values are read from the kit's ITF file by ``runtap.stack``, never typed in. ``runtap.lines`` draws the
primitives and ``runtap.line_model`` gives their models. Passives come from these closed-form models, and no field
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
The Metal1 ground strip under it reaches two substrate heights (19.46 µm) beyond each edge of the strip and is tied
to the substrate by ptap rows along its long edges. Metal1 wider than 30 µm needs slits (Slt.c), so the ground keeps
a solid band 26 µm wide centred on the line, and beyond it carries rows of 2.8 µm slits every 14 µm that follow the
line, cut into pieces of 16 µm with 2 µm bridges. In a meander the band narrows so that one row of slits fits between
the legs. The slits run along the return current. Lines wider than 30 µm are refused, because TopMetal2 would need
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
below three widths, an odd number of legs, or a length too short to give every leg two widths between its bends is
refused with ``LayoutError``, which names the parameter and the limit.

Geometry read back
------------------

A primitive's model is written from its drawing, not from its plan. After drawing, ``runtap.tracer`` writes the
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
line's thermal noise. Each subcircuit states the largest fit error of R, L, G and C over the band. In the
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

``make line-proofs`` (``python -m runtap.line_proofs``) builds one ngspice deck and fails unless every comparison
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
     - a 70.7 Ω meander of 1200 µm, four legs, spacing 20 µm, leads of 10 and 30 µm, drawn and read back, as the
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
     - 600
     - 19.14, 4
   * - mn2
     - meander
     - 15.58
     - 800
     - 46.74, 4

Limitations
-----------

- The meander model neglects coupling between legs, which holds for spacings of three widths or more, and the
  primitive refuses less. The coupling at three widths has not been computed.
- The model takes an unbounded solid ground plane. The drawn ground strip reaches two substrate heights beyond each
  edge and is slit beyond its solid band, and the effect of neither has been computed.
- The T-junction is emitted to ngspice only inside the Wilkinson model ("Lumped primitives and the combiner"), as
  its susceptance at the centre frequency and its reference-plane lengths, with the turns ratios taken as one.
- The loss tangent is an upper bound for fused silica, not a figure of the kit's oxide.
- The cover correction was checked against the quasi-static solve at the widths in the table only.
