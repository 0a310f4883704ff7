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

The extracted row draws slightly less, and its first stages fall by 0.06 % along the row from tap 1 to tap 4. The cause of that slope was not traced. The current per last-stage unit is 0.723, 0.725, 0.721 and 0.723 mA for 4, 3, 5 and 4 units, so the scaled feeds hold one density within 0.6 %. As a hand check, the kit's npn13G2 swept alone gives 0.75 mA at a VBE of 0.8605 V, and 0.729 mA is an 11 mV feed drop below the 0.87 V bias, which is a current gain of about 660.

At the slow and fast corners the row draws 12.20 mA and 24.51 mA at the same fixed bias. The second figure is the collectors alone, before any reference branch, so the provisional sizing does not fit the plan's current budget. The sizing study must cut it.

Limitations
-----------

The RF wiring inside the row is longer than a few micrometres, and the extraction gives it resistance and capacitance but no inductance. The base path from the MIM to the first unit is about 11 um and to the farthest unit of the five-unit tap about 40 um. The collector path from a unit to its collector via stack is 18 to 20 um. The emitters return through their rings to a Metal1 rail along each stage row, which reaches gnd through straps at the two ends of the row, up to about 170 um away. Magic also extracts no resistance in the wires that touch an npn13G2. These runs are listed as open in the design review table.
