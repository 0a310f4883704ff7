Tap row
=======

Design
------

``tap_row`` holds the active cores of the four weighting amplifiers. Each core is a cascade of three common-emitter npn13G2 stages with grounded emitters. A series cap_cmim couples the tap to the first base, each collector to the next base, and the last collector to the output. Each base is fed from its bias pin through an rppd resistor. No transmission line or stub is inside the row. The tap lines, the collector stubs to VCC and the output lines join the row's pins at the top level, so the collector pins carry no DC path to VCC inside the cell.

Every transistor is one unit cell, ``npn13g2_ring``, which is the kit's npn13G2 PCell with one emitter (0.07 x 0.9 um) and a closed ptap guard ring. The ring is drawn with contacts and Metal1 on the PCell's own Activ ring and is tied to gnd. All units sit in one orientation. Each stage of the four taps forms one row with a dummy unit at both ends, whose collector, base and emitter are tied to the ring.

The weight of a tap is set by the number of units in its last stage, at one current density. The base feed of a stage of n units is 1/n of the unit feed, so every base sees the same drop.

The sizes below are provisional values from the plan's budget, and the sizing study replaces them. The last-stage unit counts are the integer ratio that nulls 105 GHz on a lossless constant-Z0 line with M = 4 in a nodal model. They are given in ``runtap.design``, from which both the layout and the schematic are written.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - stages per tap
     - 3
   * - units in stages 1 and 2
     - 1 per tap
   * - units in stage 3, taps 1 to 4
     - 4, 3, 5, 4
   * - series cap_cmim
     - 8 x 8 um (about 96 fF), four per tap
   * - rppd base feed
     - 10 kohm for one unit, 0.5 um wide; 2 kohm for five units

Ports
-----

Every port is labelled on TopMetal2 over a via stack.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - in1 to in4
     - tap inputs, the top plate of the input MIM
   * - c1_1 to c3_4
     - collector of stage s in tap k (``cs_k``), where the stub to VCC joins
   * - out1 to out4
     - outputs to the combiner, the bottom plate of the output MIM
   * - vb1, vb2
     - base bias of stages 1 and 2, shared by the four taps
   * - vb3_1 to vb3_4
     - base bias of the last stage of each tap, where its trim acts
   * - gnd
     - emitters, guard rings, dummies and substrate

``npn13g2_ring`` has the ports c, b and e on Metal2 and gnd on the ring's Metal1.

Results
-------

``signoff run signoff/fir4.toml`` passes the kit's KLayout DRC, LVS and extraction for both cells. ``npn13g2_ring`` is extracted with capacitance only, because Magic writes no resistor for a lone npn13G2 in its ring. signoff reports a tap_row area of 12,561 um² and 224 fF of wiring capacitance. The kit's DRC script run alone on tap_row (``run_drc.py --no_density``, one process) took 36 s on an 8-core machine, of which 14.5 s were the main rule tables and 12.8 s the maximal rule set.

The bench ``row_op`` feeds every bias pin from an ideal 0.87 V source and every collector from VCC through an ammeter, and prints the collector current of each stage in mA. It was run with ``signoff sim signoff/fir4.toml row_op`` on the extracted row and with ``--schematic`` on the schematic.

.. list-table::
   :header-rows: 1

   * - figure, typical
     - extracted
     - schematic
     - difference
   * - stage 1 and 2, one unit, tap 1
     - 0.7287 mA
     - 0.7296 mA
     - -0.12 %
   * - stage 1 and 2, one unit, tap 4
     - 0.7282 mA
     - 0.7296 mA
     - -0.19 %
   * - stage 3, tap 1 (4 units)
     - 2.8906 mA
     - 2.8958 mA
     - -0.18 %
   * - stage 3, tap 2 (3 units)
     - 2.1747 mA
     - 2.1776 mA
     - -0.13 %
   * - stage 3, tap 3 (5 units)
     - 3.6031 mA
     - 3.6111 mA
     - -0.22 %
   * - row total
     - 17.386 mA
     - 17.417 mA
     - -0.18 %

The extracted row draws slightly less, and its first stages fall by 0.06 % along the row from tap 1 to tap 4. The cause of that slope was not traced. The current per last-stage unit is 0.723, 0.725, 0.721 and 0.723 mA for 4, 3, 5 and 4 units, so with the emitters tied straight to ground the scaled feeds hold one density within 0.6 %. With the drawn emitter return the spread is 27 % (Emitter return, below). As a hand check, the kit's npn13G2 swept alone gives 0.75 mA at a VBE of 0.8605 V, and 0.729 mA is an 11 mV feed drop below the 0.87 V bias, which is a current gain of about 660.

At the slow and fast corners the row draws 12.20 mA and 24.51 mA at the same fixed bias. The second figure is the collectors alone, before any reference branch, so the provisional sizing does not fit the plan's current budget. The sizing study must cut it.

The bench ``unit_mismatch`` mirrors one ``npn13g2_ring`` reference, fed 0.75 mA, into two taps of one unit and two taps of four units, and prints the current ratio of each pair. It was run with ``signoff sim signoff/fir4.toml unit_mismatch --corner typical --samples 40``, which draws the kit's mismatch with fixed seeds.

.. list-table::
   :header-rows: 1

   * - figure
     - sigma, 40 samples
     - from the kit's 10 % area sigma
   * - mirror_one, one unit over the reference
     - 14.7 %
     - 14.1 %
   * - ratio_one, one unit over one unit
     - 12.9 %
     - 14.1 %
   * - ratio_four, four units over four units
     - 6.2 %
     - 7.1 %

A sigma estimated from 40 samples is itself uncertain by about 11 %, so the figures agree with the kit's model, in which every unit has its own area error whatever its size. A tap's last stage gains the 1/√n of its unit count, and the single-unit first stages gain nothing.

Emitter return
--------------

Every emitter of the row returns through its ring and a Metal1 rail along its stage row, and the three rails reach the single gnd pin through straps at the two ends of the row. Magic extracts no resistance in the wires to an npn13G2, so row_op and every other extracted bench see the emitters on an ideal ground. ``runtap.checks.emitter_return`` measures the return from the GDS instead. It flood-fills the gnd net through its vias, lays a rectilinear finite-volume mesh of at most 0.25 um over its metal, with the ITF's sheet resistance for each metal and its resistance per via for each cut, and reduces the mesh to the emitter windows of the 24 active units by Kron reduction. The reference is either the gnd pin on TopMetal2 or the Metal1 under that pin, which leaves out the pin's via stack. Path lengths are the shortest lateral route through the net's metal on the same mesh. Halving the mesh step moves the returns by less than 0.3 % (the project's test of the mesh step). ``make returns`` writes the table below and the bench deck ``benches/row_return.sp``.

.. include:: tap_row_return_table.rst

The emitter return is a resistance with every other unit open. The pin's via stack is the kit's 2 x 2 via_stack from Metal1 to TopMetal2 and adds 12.38 ohm to every unit, against 12.30 ohm in closed form (four 9 ohm vias at each of Via1 to Via4, one TopVia1 of 2.2 ohm and one TopVia2 of 1.1 ohm). The collector path runs from the device's Metal1 collector contact to its collector pin. For tap 3 it is 10.0 to 27.4 um from the nearest to the farthest unit. The emitters of tap 3 lie 141 to 170 um of metal from the gnd pin.

The bench ``row_return`` repeats row_op on the schematic row, built from ``npn13g2_ring`` units and the same rppd feeds at the same 0.87 V bias, in four copies. The first has its emitters on ground, the second a resistor to ground in each emitter equal to its return in the table, and the last two the whole reduced mesh, to the pin and to the Metal1 under it. The mesh copies carry every unit's current through the shared rails and stack, which the series copy leaves out. It was run with ``signoff sim signoff/fir4.toml row_return --corner typical``.

.. list-table::
   :header-rows: 1

   * - figure, typical
     - emitters on ground
     - series returns
     - mesh to the pin
     - mesh to the Metal1 under the pin
   * - stage 1, tap 1 and tap 4
     - 0.7296, 0.7296 mA
     - 0.6028, 0.5763 mA
     - 0.2181, 0.1758 mA
     - 0.6114, 0.4309 mA
   * - stage 3, taps 1 to 4
     - 2.896, 2.178, 3.611, 2.896 mA
     - 2.329, 1.728, 2.845, 2.277 mA
     - 0.686, 0.473, 0.745, 0.601 mA
     - 1.662, 1.081, 1.631, 1.322 mA
   * - stage 3 weights, tap 1 as 4 units
     - 4 : 3.01 : 4.99 : 4.00
     - 4 : 2.97 : 4.89 : 3.91
     - 4 : 2.76 : 4.35 : 3.50
     - 4 : 2.60 : 3.93 : 3.18
   * - spread of the current per last-stage unit
     - 0.5 %
     - 2.3 %
     - 15.1 %
     - 27.3 %
   * - row total
     - 17.417 mA
     - 13.859 mA
     - 4.006 mA
     - 9.544 mA

The first copy equals row_op on the schematic to the printed digits. A separate resistive reduction of the rails alone, made in the review of the tap row, gave 9.60 mA and weights of 4 : 2.59 : 3.90 : 3.16, within 0.6 % in current and 0.7 % in weight of the last column. Series returns to the pin cost the row 3.6 mA and the mesh to the pin 13.4 mA, because the rails and the stack carry the whole stage's current. The drawn row therefore holds neither its density nor its weights once its ground is resistive. It keeps 9.5 of its 17.4 mA through the rails and 4.0 mA through the rails and the pin's stack. The redrawn row ties every emitter to the ground plane beside its device, and the own check ``make check-wiring`` that stands in for the missing extraction comes with it.

Limitations
-----------

The RF wiring inside the row is longer than a few micrometres, and the extraction gives it resistance and capacitance but no inductance. The base path from the MIM to the first unit is about 11 um and to the farthest unit of the five-unit tap about 40 um (not measured again). The collector paths and the emitter returns are those of the table above. Magic extracts no resistance in the wires that touch an npn13G2. These runs are listed as open in the design review table.

The bench ``stage_wiring`` shows the size of the effect on one last stage. Five ``npn13g2_ring`` units in parallel are biased at 0.86 V through ideal bias tees and run through ngspice's ``sp`` analysis between 50 ohm ports from 0.1 to 300 GHz in steps of 0.1 GHz. It runs four cases: no wiring, and shared series inductances of 12 pH in the base and 6 pH in the collector (40 um and 20 um at 0.3 pH/um) with 3, 20 or 50 pH in the emitter. 3 pH stands for one ring and strap. 20 and 50 pH are the range that the review of the tap row gave for the drawn rail. At 0.3 pH/um the measured path from tap 3's emitters to the gnd pin, 141 to 170 um, is 42 to 51 pH. The figures below are from ``signoff sim signoff/fir4.toml stage_wiring`` on the extracted unit. The maximum gain is the maximum available gain (MAG) where K is above 1 and the maximum stable gain (MSG, equal to abs(S21/S12)) where K is below 1.

.. list-table::
   :header-rows: 1

   * - figure at 140 GHz
     - typical
     - slow
     - fast
   * - maximum gain, no wiring
     - 9.28 dB MSG (K 0.99)
     - 5.17 dB MAG (K 1.21)
     - 10.79 dB MSG (K 0.80)
   * - maximum gain, emitter 3 pH
     - 7.11 dB MAG (K 1.14)
     - 4.68 dB MAG (K 1.32)
     - 10.85 dB MSG (K 1.00)
   * - maximum gain, emitter 20 pH
     - 4.63 dB MAG (K 1.33)
     - 3.27 dB MAG (K 1.48)
     - 5.91 dB MAG (K 1.22)
   * - maximum gain, emitter 50 pH
     - 3.12 dB MAG (K 1.14)
     - 2.20 dB MAG (K 1.22)
     - 3.99 dB MAG (K 1.09)
   * - abs(S21/S12), no wiring / 3 / 20 / 50 pH
     - 9.28 / 9.40 / 8.06 / 5.41 dB
     - 7.93 / 8.08 / 7.38 / 5.04 dB
     - 10.79 / 10.85 / 8.71 / 5.78 dB
   * - S21 in 50 ohm, no wiring / 3 / 20 / 50 pH
     - 3.35 / 3.75 / 3.18 / 1.87 dB
     - 1.45 / 1.95 / 1.77 / 0.97 dB
     - 5.32 / 5.59 / 4.53 / 2.68 dB
   * - least mu, 0.1 to 300 GHz, no wiring / 3 / 20 / 50 pH
     - 0.11 / 0.11 / 0.15 / 0.19
     - 0.14 / 0.15 / 0.18 / 0.23
     - 0.08 / 0.09 / 0.12 / 0.17
   * - frequency of the least mu
     - 5.7 / 5.4 / 4.1 / 3.1 GHz
     - 6.3 / 6.1 / 4.9 / 3.9 GHz
     - 5.1 / 4.8 / 3.4 / 2.4 GHz

At typical, most of the 2.2 dB between the first two rows is the change of formula from MSG to MAG, as the 3 pH emitter lifts K above 1. abs(S21/S12) itself rises from 9.28 to 9.40 dB. The drawn rail's 20 to 50 pH does cost gain. Against no wiring it takes 4.7 to 6.2 dB of the maximum gain and 1.2 to 3.9 dB of abs(S21/S12) at typical. The least mu of the bare stage lies between 2.4 and 6.3 GHz at every corner and in every case, far below 1, where the device's low-frequency gain meets 50 ohm terminations. The earlier sweep from 100 to 200 GHz found its least mu at its lower edge and missed this. The stab bench must therefore start at 0.1 GHz, as the plan asks, and every stage needs stabilising at low frequency as well as at 140 GHz. With the earlier deck (1 uH chokes, 100 to 200 GHz), an ``.ac`` run of the same circuit between 50 ohm resistors gave the same S21 to the printed digits, and a hybrid-pi nodal calculation from the operating point came within 0.07 dB of it at typical. Neither of those two scripts is kept in the repository, and neither was repeated for the emitter cases added here.
