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

Limitations
-----------

The RF wiring inside the row is longer than a few micrometres, and the extraction gives it resistance and capacitance but no inductance. The base path from the MIM to the first unit is about 11 um and to the farthest unit of the five-unit tap about 40 um. The collector path from a unit to its collector via stack is 18 to 20 um. The emitters return through their rings to a Metal1 rail along each stage row, which reaches gnd through straps at the two ends of the row, up to about 170 um away. Magic also extracts no resistance in the wires that touch an npn13G2. These runs are listed as open in the design review table.

The bench ``stage_wiring`` shows the size of the effect on one last stage. Five ``npn13g2_ring`` units in parallel are biased at 0.86 V through ideal chokes and run through ngspice's ``sp`` analysis between 50 ohm ports, once without wiring and once with shared series inductances that stand for the runs above (12 pH in the base, 6 pH in the collector and 3 pH in the emitter, estimated at 0.3 pH/um). The figures below are from ``signoff sim signoff/fir4.toml stage_wiring`` on the extracted unit. The maximum gain is the maximum stable gain where K is below 1.

.. list-table::
   :header-rows: 1

   * - figure at 140 GHz
     - typical
     - slow
     - fast
   * - maximum gain, no wiring
     - 9.28 dB (K 0.99)
     - 5.17 dB
     - 10.79 dB (K 0.80)
   * - maximum gain, with wiring
     - 7.11 dB
     - 4.68 dB
     - 10.85 dB (K 1.00)
   * - S21 in 50 ohm, no wiring / with wiring
     - 3.35 / 3.75 dB
     - 1.45 / 1.95 dB
     - 5.32 / 5.59 dB
   * - least mu, 100 to 200 GHz, no wiring / with wiring
     - 0.81 / 0.88
     - 0.93 / 0.98
     - 0.69 / 0.80

In runs with one inductance at a time, which are not kept in the repository, the emitter term alone gave the whole change in maximum gain and K at typical, and the base and collector terms only shifted the match. The shared 3 pH is a worst case, since each unit has its own ring. An ``.ac`` run of the same circuit between 50 ohm resistors gave the same S21 to the printed digits, and a hybrid-pi nodal calculation from the operating point came within 0.07 dB of it at typical; neither of those two scripts is kept in the repository. The least mu of the bare stage is below 1 at every corner, as the plan expects of an unstabilised stage.
