Lumped primitives and the combiner
==================================

Design
------

``runtap.cells.passives`` draws the series MIM arrays and the rppd resistors of the filter, and ``runtap.cells.wilkinson`` draws
the 2:1 Wilkinson combiner from the line primitives and one rppd resistor. Every primitive returns its cell, its ports
and its model, and the lumped ones also return the schematic that LVS compares. Devices come from the kit's PCells
(``cmim``, ``rppd``, ``via_stack``), and every signal pin is a TopMetal2 pad over a via stack, so that the lines at
the top level land on it.

.. list-table::
   :header-rows: 1

   * - primitive
     - parameters
     - drawn
   * - ``cmim_array``
     - rows, columns, unit side (µm)
     - square cap_cmim units at a pitch of the unit plus 1.2 µm, so that their Metal5 bottom plates abut
   * - ``rppd_termination``
     - ohms, grounded, span (µm)
     - one to four straight rppd bodies side by side between two TopMetal2 bars
   * - ``wilkinson``
     - Z0 (Ω), centre frequency (Hz)
     - two quarter-wave arms of √2 Z0 and an rppd of 2 Z0 between their ends

Via stacks
----------

Every pin climbs to TopMetal2 through the kit's ``via_stack`` with 6 × 6 vias at Via1 to Via4, 3 × 3 TopVia1 and
2 × 2 TopVia2. Its resistance is the sum over the levels of the ITF's resistance per via divided by the vias drawn
there, and its inductance is that of a straight bar as wide as its TopVia2 array and as tall as the ITF puts the top
metal above the bottom one (Ruehli, "Inductance calculations in a complex integrated circuit environment", equation
15). A stack of the PCell's default 2 × 2 vias adds 14 Ω from Metal1, so the first extraction of a 50 Ω rterm with
such stacks read 58.7 to 66.6 Ω over the corners. The table below is computed by ``runtap.cells.passives.rf_stack`` from
the drawn PCell and the typical ITF.

.. list-table::
   :header-rows: 1

   * - stack
     - R (Ω)
     - L (pH)
     - TopMetal2 pad (µm)
   * - Metal1 to TopMetal2
     - 1.519
     - 3.61
     - 3.86
   * - Metal5 to TopMetal2
     - 0.519
     - 1.59
     - 3.86
   * - TopMetal1 to TopMetal2
     - 0.275
     - 0.52
     - 3.86

MIM arrays
----------

The top plates are joined by one TopMetal1 plate, which reaches west to a column of TopMetal1 to TopMetal2 stacks
(pin a). The bottom plates are joined on Metal5, which reaches east to a column of Metal5 to TopMetal2 stacks
1.64 µm (TM1.b) clear of the top plate (pin b). A Metal1 ground plate lies under the whole cell with a ptap row along
its south edge and a stack to the gnd pad. The plate is kept under 26 µm both ways, so that it needs no slits
(Slt.c), and a larger array is refused. The stacks lie 4 µm apart, which keeps TV2.b between their TopVia2 arrays.

.. list-table::
   :header-rows: 1

   * - pin
     - side
     - net
   * - a
     - west
     - top plates
   * - b
     - east
     - bottom plates
   * - gnd
     - south
     - ground plate and substrate

Zero rows or columns, a unit outside the kit's 1.14 µm (Mim.a) to 75 µm or off the 0.005 µm grid, and a plate over
26 µm raise ``LayoutError``.

rppd resistors
--------------

The bodies run along y with their heads joined on Metal1 to a row of stacks at each end. Pin a is the south bar.
The north bar is gnd in a termination (``grounded``) and pin b in an isolation resistor, which then has a separate
ground pad to the west, tied to a ptap row beside the bodies. The kit's model gives a straight body

    R = 260 Ω · l / (w + 0.012 µm) + 70 Ω·µm / w

at the typical corner (sheet resistance, head resistance of 35 Ω·µm at each end, and the width that the model adds).
The plan takes the stacks' resistance out of the value asked and then chooses the fewest bodies of at most 10 µm
width at a length of 1 µm. For high values it keeps a width of 1 µm and lengthens the body, up to 50 µm. Bodies of
at least 1 µm in both directions keep the kit's 10 nm mismatch of w and l under 1%.

The span sets the distance between the bars' centres. Its least value keeps the pads 2.0 µm apart (TM2.b), and its
greatest keeps the Metal1 between a head and the foot of its stack within 5 µm, the lateral RF wiring that an
extracted cell may hold. A resistance below the 5 Ω of four bodies 10 µm wide at the kit's least length (Rppd.e),
above the 12.9 kΩ of one body 1 µm wide and 50 µm long, or not above the stacks' own resistance, and a span out of
its range raise ``LayoutError``. The signed-off cells are drawn by ``runtap.cells.netlist.LUMPED`` as follows.

.. list-table::
   :header-rows: 1

   * - cell
     - value (Ω)
     - bodies, w × l (µm)
     - stacks per bar
     - pins
   * - rterm
     - 50
     - 1, 6.8 × 1
     - 2
     - a, gnd
   * - riso
     - 100
     - 1, 3.39 × 1
     - 1
     - a, b, gnd

Wilkinson combiner
------------------

Port 1 faces west at the origin and is fed by a Z0 line one width long. It meets the arms in a tee, where the arms
rise north and south, run east for four arm widths, so that the legs of each arm stay three widths apart, and return
towards the x axis. Their ends stop 6 µm apart and turn east into a lead one arm width long, which ends at port 2
(north) or port 3 (south). The isolation resistor lies in the gap with its pads 2.4 µm inside each arm's end, where
its span of 10.8 µm leaves 3.3 µm of Metal1 on each side. The height of the arms is solved so that the arm, from the
tee's reference plane through two bends to the middle of the last one, where the resistor joins it, is a quarter
wave at the centre frequency by the line and bend models. The Metal1 ground covers the cell two substrate heights
beyond the outer arms, with slits as under the lines, and leaves the resistor's Metal1 clear. The sizes below are
solved by ``runtap.cells.wilkinson.wilkinson_plan`` and measured on the drawn cells of the gallery.

.. list-table::
   :header-rows: 1

   * - centre (GHz)
     - feed, arm width (µm)
     - arm height (µm)
     - run east (µm)
     - cell (µm)
   * - 140
     - 15.58, 6.38
     - 144.52
     - 25.52
     - 53.86 × 334.34
   * - 105
     - 15.62, 6.41
     - 192.455
     - 25.64
     - 54.08 × 430.24

An arm below TopMetal2's minimum width (Z0 of 70 Ω gives 1.19 µm arms), an impedance that the line model has no
width for, a line that needs slits, and a frequency whose quarter wave is shorter than the arm's bends and run raise
``LayoutError``.

Models
------

The model subcircuits are written beside the drawing and are what a composition of the filter instantiates. The
lumped cells are not simulated as Magic's extraction in the filter, because the extraction has no inductance.

.. list-table::
   :header-rows: 1

   * - primitive
     - subcircuit
     - elements
   * - ``cmim_array``
     - ``NAME_model a b gnd``
     - the kit's cap_cmim per unit, each side's stacks as R and L in series, and the Metal5 bottom plate's
       parallel-plate capacitance to the Metal1 ground
   * - ``rppd_termination``
     - ``NAME_model a gnd`` or ``NAME_model a b gnd``
     - the kit's rppd per body between the two bars' stacks as R and L
   * - ``wilkinson``
     - ``NAME_model p1 p2 p3 g``
     - RLGC ladders for the feed and each piece of each arm as read back from the GDS, bends as L-C-L tees, the
       tee's susceptance at the centre frequency as a capacitance at the junction, and the isolation resistor's model
       between the middle nodes of the last bends

At 140 GHz the tee model adds 4.74 µm of arm line between each main port, at the feed's edges, and the junction,
and its side reference plane lies 8.28 µm inside the main line, so the feed's ladder is 8.28 µm shorter than the
drawn feed. Its turns ratios of 0.9987 are taken as one.

Proofs
------

``make passives`` (``python -m runtap.benches.passive_proofs``) runs the three models in one ngspice deck with the kit's rppd
and cap_cmim at the typical corner, drives each port in turn through 50 Ω, and writes the tables below. The Wilkinson
model at 140 GHz is compared with a hand calculation: nodal analysis of the ideal divider with arms of √2 Z0 a quarter
wave long at the centre, the arm's propagation constant from the line model at each frequency, and 2 Z0 between
ports 2 and 3. The command fails with "wilkinson proof failed" when any of the nine S-parameters differs from the
hand calculation by more than 0.08. A resistor of twice its value moves S22 and S23 by 0.17. The model's differences
come from the tee, the bends, the feed and the leads, which the hand calculation leaves out. The feed and the leads
add about 4° to S21 at 140 GHz, which is most of its difference.

.. include:: passive_proofs_table.rst

The second table gives the array of ``ARRAY`` in ``runtap.benches.passive_proofs`` (2 × 2 units of 5 µm), the third the 50 Ω
termination. The model's array reads 9.0% above rows × columns × unit at 140 GHz, because the stacks' 0.70 pH in
series with 153.2 fF give 1/(1 − ω²LC) = 1.09.

Extraction
----------

rterm, riso and cmim_array are cells of ``signoff/fir4.toml`` with drc, lvs and pex (``parasitics = "rc"``), and the
benches rterm_dc, riso_dc and cmim_ac run on their extracted netlists. The rows rterm_resistance and riso_resistance
of ``signoff/fir4.toml`` hold the extracted resistance within 10% of 50 Ω and 100 Ω at every corner, the spread of the
kit's rppd sheet resistance over its res corners. ``signoff sim signoff/fir4.toml rterm_dc`` and ``riso_dc`` gave:

.. list-table::
   :header-rows: 1

   * - cell
     - typical (Ω)
     - slow (Ω)
     - fast (Ω)
   * - rterm
     - 50.23
     - 54.05
     - 46.41
   * - riso
     - 100.80
     - 108.44
     - 93.15

``signoff sim signoff/fir4.toml cmim_ac`` drives the array's top plate at 140 GHz with the bottom plate and ground at
0 V. On the extracted netlist at the typical corner the capacitance between the plates is 156.84 fF (from the bottom
plate's current) and from the top plate to ground 160.06 fF, against 153.2 fF for rows × columns × unit, which the
schematic gives exactly. The extraction holds the four cap_cmim devices at their drawn size and adds 13.1 fF of wiring
capacitance. Of this, 4.0 fF lies between the TopMetal1 top plate and the Metal5 bottom plate beyond the MIM areas,
which puts the series capacitance 2.4% above the units, and the rest goes to ground. It has no inductance, so it misses the 9% that the stacks add in the
model at 140 GHz. The slow and fast corners gave 171.72 fF and 141.94 fF between the plates.

The fault termination_open (``tests/faults/termination_open.patch``) stops rterm's Metal1 on the a side at its
stacks, so that pin a reaches no device while every pin stays where it was. signoff's faults check rebuilds the GDS
with ``make -B gds`` and LVS of rterm fails on it.

The divider's feed and arms are read back from its written GDS as the lines are (the line document, Geometry read
back), and each arm's ladders take its own read pieces. The fault wilkinson_arm_moved
(``tests/faults/wilkinson_arm_moved.patch``) draws the lower arm 1 µm south of its plan, with the ports and the
isolation resistor where the plan puts them. ``make passives`` then fails with "passive proof failed" and names the
offset of the read arm.

Gallery
-------

The gallery holds two arrays (2 × 2 of 5 µm as ``ca1``, 3 × 3 of 3 µm as ``ca2``), two terminations (50 Ω as
``rt1``, 25 Ω in two bodies as ``rt2``), one isolation resistor (``ri1``) and both dividers (``wk1`` at 140 GHz,
``wk2`` at 105 GHz) in a row above the lines. Each part's Metal1 ground is strapped down to a Metal1 bus that joins
the bus of the lines. LVS sees each divider as one net, because its arms are wires there, and its resistor as shorted.

Limitations
-----------

- The stack inductance is the partial inductance of a bar, with no return path and no coupling between the stacks of
  one pin, which are taken as parallel.
- The divider's model neglects the coupling between the arms' ends and leads, which run 6 µm apart over the last
  bend and lead. Neither has a field solution.
- The MIM array model has no wiring capacitance between its plates beyond the units, which the extraction shows at
  4.0 fF for 2 × 2 units of 5 µm.
- The resistor plan uses the typical sheet resistance. Its value moves by 10% at the res corners, as the kit's does.
