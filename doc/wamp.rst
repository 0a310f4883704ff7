Weighting amplifiers, output amplifier and bias
===============================================

Design
------

The filter on schematic is the constant-Z0 delay line of the plan with one held-current common-emitter npn13G2 stage
per tap, a Wilkinson tree and a shared output amplifier. A quarter-wave transformer matches the 50 Ω port to the
loaded line. Three 50 Ω delay sections join taps 1 to 4, and the line ends in the rppd termination ``rterm``. Each
tap feeds one weighting amplifier (W-amp), the three Wilkinsons of the combiner's model add the W-amps' outputs, and
``out_amp`` carries the gain to ``rf_out``. All supply current comes from one vcc pin, fed in every bench through a
lead of 1 nH and 0.5 Ω and through an estimated on-chip rail (below). Each W-amp bypasses its own vcc pin, so the
rail carries no RF current. Every cell carries the parasitics that its layout is planned to add: via stacks, unit
buses, the bypass MIMs' leads and the lines of a first floor plan (Planned parasitics).

Every cell is written from ``runtap.design`` by ``runtap.cells.netlist`` (``make netlists``), with kit devices only. Every
line, stub and rail is an RLGC ladder of ``runtap.models.line_model``, fitted to the closed-form model of the drawn width
and length. Passives come from the closed-form line and discontinuity models of runtap.models.line_model; no field solver
was used.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - contents
   * - ``wamp``
     - tap1 to tap4, out1 to out4, vcc1 to vcc4, sense1 to sense4, gnd
     - the four W-amps; sense is each W-amp's bypassed sense node, where its trim current is sunk
   * - ``out_amp``
     - in, out, vcc, bias1, bias2, gnd
     - two common-emitter stages, 50 Ω at both ends; tap_bias sinks each stage's bias current from bias1 and bias2
   * - ``tap_bias``
     - vcc, bias1, bias2, tsink1 to tsink4, trim1 to trim4, gnd
     - the rppd master current, the sg13_lv_nmos mirrors to the output amplifier and the four trim sinks
   * - ``chain_lines``
     - rf_in, tap1 to tap4, out1 to out4, combined, gnd
     - the transformer, the delay sections, the lines from the W-amps to the tree and between its Wilkinsons, and the
       Wilkinson tree

The benches join the cells by their ports (``runtap.cells.chain.composition``), as the layout's benches will join the
extracted cells to the traced lines. Each deck carries the estimated vcc rail from vcc to the W-amps' pins vcc1 to
vcc4 itself, so that its variants need no cell of their own. signoff supplies the cells' schematics, since none of
them is drawn yet.

Weighting amplifier
-------------------

Each W-amp is one common-emitter stage of n separately drawn npn13G2 units (Nx = 1), each with its own via stacks,
joined by TopMetal2 buses fed at the middle of the row, with every emitter tied to the ground plane beside its unit.
The input network is a shunt stub at the tap, ending on a bypass MIM, and a series MIM to the bases. The output network
is a shunt stub from the collectors to the sense node, which a bypass MIM holds at RF ground, and a series MIM to
the combiner's port. An 8 Ω rppd in series with the output bypass damps the stage, which is not unconditionally
stable at the fast corner without it. A 2 kΩ rppd from the output port to gnd keeps µ above 1 at low frequencies,
where the series MIM would leave the port lossless and µ would fall to 1, and costs about 0.1 dB. A bypass MIM at the
vcc pin, three times the size of the stubs' bypasses, holds the W-amp's supply at RF ground inside its cell.

The networks are designed for the mean unit count n̄ and scaled to tap k by n̄/n_k. MIMs scale as n_k/n̄, stubs
keep the reactance of n̄/n_k times the designed stub at 140 GHz, and tap k loads the line with M·Z0·n̄/n_k. A stub
is drawn at its scaled impedance where that lies between 20 and 80 Ω (67 and 4 µm of TopMetal2) and otherwise at
the nearer bound, with its length giving the reactance.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - units per tap, taps 1 to 4
     - 2, 6, 7, 3 (n̄ = 4.5)
   * - loading M
     - 6, so the nominal tap loads are 675, 225, 193 and 450 Ω (below)
   * - input network at n̄
     - series MIM 54 fF, shunt stub 40 Ω and 51.3° to a 1 pF bypass
   * - output network at n̄
     - series MIM 135 fF, shunt stub 40 Ω and 52.2° to an 8 Ω rppd and a 1 pF bypass, 2 kΩ shunt at the port
   * - vcc bypass at n̄
     - 3 pF
   * - sense resistor
     - 250 Ω for one unit at fraction 1, scaled as 1/(n f)
   * - fractions f, taps 1 to 4
     - 0.6001, 1.0720, 1.2241, 0.6001, set by ``make weights`` (Weights)
   * - delay sections
     - 373.172° at 140 GHz, set by ``make weights``

The W-amps' own networks set the load that each tap presents. M enters only the quarter-wave transformer and the tap
ports of the W-amp benches, so it acts as the transformer's design value. With the planned parasitics in, M = 6 gave
a worst S11 at slow of −11.5 dB where M = 4 gave −10.1 dB, and moved the rejection by under 0.2 dB (Sizing attempts).

The collector current is held by an error amplifier. A master current from an rppd into a diode-connected
sg13_lv_nmos runs through a reference rppd from vcc, and a common-gate sg13_lv_pmos pair compares the reference's
drop with the drop on the sense resistor, about 0.14 V. Its output pulls the base feed down through an
sg13_lv_nmos. The compensation MIM (5.4 pF) and its zero rppd return to vcc, so that a supply ramp lifts the error
node and the tap starts with its current off. Each W-amp has its own master and comparator. The current then follows
resistor ratios and the rppd sheet, and hardly the HBT area (Area). The simplest form, in which the base is fed from
the sense node through an rppd, stays in the design parameters (``feedback = "resistor"``) and in the study below.

The trim of tap k is an sg13_lv_nmos in tap_bias whose drain sinks current from the sense node. Because the error
amplifier holds the sense resistor's current, each µA of trim current takes about 1 µA from the collector. Its gate
is the pin trimK, which is also the gate of a reference of its own: one 2 µm finger fed from vcc through a 29.8 kΩ
rppd, at the master's current per finger. An open pin gives the nominal sink (0.05 mA for each unit of the tap), and
a driven pin moves its own sink and nothing else. The trims once shared the master's gate through 25 kΩ each, and one
pin driven to a rail then moved the supply current and every other tap (design review, rows 32 and 37).

Trims
-----

A calibration source drives a pin as a voltage from a low impedance, between 0 and 0.8 V. At 0 V the sink is off
and the tap rises by its whole nominal sink, and at 0.8 V the sink takes about a quarter of tap 3's current at slow
and more of every other tap. Near the open pin, which sits at 0.48 to 0.54 V over the corners, a step of 1 mV moves a
tap by at most about 0.15% of its current, so a source with millivolt steps resolves a weight far more finely than
a 40 dB null needs. Above 0.8 V the sink approaches the tap's whole sense current and the error amplifier loses its
hold, so the range ends there. The bench ``trim_pins`` drives each pin over the range with the other pins open, at
every corner, with and without the supply lead, and gives each pin's own tap at both ends of the range, the step
near the open pin, the largest change of any other tap and of the output amplifier's two stages, and the supply
current with every pin at the end of its range that raises it (table Trim pins under Results). The report refuses a
change of 1% or more in any current that a pin is not meant to move, and a supply current over the specification's
limit with the pins at those ends. Each pin's raise at 0 V is held against a hand calculation of its sink, the
reference's current (vcc less the open pin's voltage, over 29.8 kΩ) times the sink's fingers, and the report refuses
a gap of 15% or more at typical. The simulated raise lies 10.6% above the hand calculation at typical (trim_pins), a
gap that the reference rppd's end resistance and the sink's channel-length modulation are taken to explain (not
separated by a run). At slow and fast the rppd sheet moves by about 10%, so the gap there shows the corner and is
not held.

Re-centring the null after ±2.7% of common delay error needs 12.5 to 21.2% of one tap's current on the filter as
built ("Design review of the fir4 plan", fifth part). A pin raises its tap only by its nominal sink, which is about
8 to 11% of the current of taps 2 and 3, where the fraction is above 1, and about 19 to 22% for taps 1 and 4, where
it is 0.6. The rejection is a ratio, so where a raise beyond that is needed the calibration lowers the other three
taps instead, which the range covers, at a cost in gain that the gain row must still hold at slow. The calibration
search and the range's check against the measured mismatch spread and the dielectric's spread belong to the trim
bench (``plan:bench:trim``).

Feedback forms
--------------

Both forms were built for one tap of four units at 0.75 mA per unit with a real master current and no ideal element
in the loop (bench wamp_forms, and wamp_forms_startup for the supply ramp). Their figures are in the table Feedback
forms under Results.

Output amplifier and bias
-------------------------

``out_amp`` is two common-emitter stages of two npn13G2 units each. Each stage has a series MIM, a shunt base stub
ending on a bypass MIM, and a collector stub ending on its own bypass MIM and fed from vcc through a small wide rppd
(20.1 Ω in stage 1, 5.4 Ω in stage 2), which also damps the stage below the band. A 5.7 Ω rppd in stage 1's base
stabilises the fast corner. A 2 kΩ rppd from the output to gnd keeps µ above 1 at low frequencies, as in the W-amps.
The values were found by differential evolution on a cascade model from ngspice device data and refined in ngspice
over the three corners. With the planned parasitics in, every stub was then shortened and every series MIM's area
reduced to 0.87 of those values, which moved the filter's S21 peak into 135 to 145 GHz (Sizing attempts).

.. list-table::
   :header-rows: 1

   * - element
     - stage 1
     - stage 2
   * - series MIM side
     - 5.20 µm at the input
     - 4.21 µm between the stages, 2.89 µm at the output
   * - base stub
     - 57.0 Ω (11.6 µm) by 89.2 µm
     - 80.8 Ω (3.84 µm) by 242.3 µm
   * - collector stub
     - 58.3 Ω (11.0 µm) by 125.7 µm
     - 79.7 Ω (4.08 µm) by 109.6 µm
   * - base feed, stage and reference
     - 2 kΩ and 4 kΩ
     - 2 kΩ and 4 kΩ

Each stage is biased as the plan asks. tap_bias sinks 0.05 mA from the pin biasN, which is the drain and gate of a
diode-connected sg13_lv_pmos (two 8 µm fingers, L = 0.3 µm). A mirror of 57 fingers turns it into about 1.3 mA into
a one-unit npn13G2 reference diode, whose base is fed from its collector through 4 kΩ, while the stage of two units is
fed from the same node through 2 kΩ. The stage and its reference see the same base-feed drop, so the stage runs at
twice the reference's current, and 3 to 6% more over the corners in out_amp_op, which the Early effect of the
stage's higher VCE accounts for (not separated by a run). At the slow corner the PMOS mirror runs at 0.129 V of overdrive, with 0.144 V between its
drain-source voltage and its saturation voltage (out_amp_op).

tap_bias makes its master current with a 14.9 kΩ rppd from vcc into a diode-connected sg13_lv_nmos of two 2 µm
fingers (L = 1 µm), 0.046 mA at typical in out_amp_op. Mirror fingers of 25 µA each sink the output amplifier's bias
(two fingers per pin) and the trim currents (0.05 mA for each unit of the tap). The master has no zero-current
state. Every current of tap_bias follows the rppd sheet and the NMOS threshold, about −13% at the slow corner and
+16% at the fast corner in out_amp_op.

Planned parasitics
------------------

Every cell and bench carries the parasitics that the layout is planned to add, written by ``runtap.cells.planned``
from the geometry in ``runtap.design.Parasitics`` and the closed forms of ``runtap.models.parasitics``. Each can be
left out alone for the study below. Resistances come from the kit's ITF (sheet resistances and resistance per via)
and via counts from the kit's DRC rule values. Inductances are partial self-inductances of straight rectangular bars,
taken as two filaments of the bar's length at the cross-section's geometric mean distance from itself, 0.2235 (w + t)
(Grover, Inductance Calculations, rectangular cross-sections).

.. list-table::
   :header-rows: 1

   * - parasitic
     - planned geometry
     - value
   * - base and collector stack of each unit
     - 4 µm square stack from Metal1 to TopMetal2 (9.73 µm), then 5 µm of 1 µm Metal2, the wiring rule's longest run
     - 0.975 Ω and 3.04 pH, plus 0.44 Ω and 2.47 pH: 1.415 Ω and 5.51 pH
   * - emitter tie-down of each unit
     - 3 µm of 1 µm Metal2 to the ring's Metal1
     - 0.264 Ω and 1.20 pH
   * - unit buses
     - 4 µm TopMetal2 over the units at their 7.3 µm pitch, fed at the middle of the row, a ladder between units
     - line model of each segment
   * - bypass MIM lead
     - rise from TopMetal2 to the top plate as a 4 µm bar, and the via field under the Metal5 plate down to Metal1
     - 0.30 to 0.33 Ω and 1.45 to 1.51 pH per MIM; each bypass is split into MIMs of their own lead until each
       resonates above 200 GHz (2 to 11 MIMs, 203 to 274 GHz)
   * - lines of the first floor plan
     - W-amp outputs at a 300 µm pitch with each Wilkinson centred over the pair that it joins, 20 µm above the row
     - 163.8 µm of 50 Ω from each W-amp to its Wilkinson, 313.8 µm between the Wilkinsons

The closed form is compared with a second calculation at one point for each kind of bar, in
``tests/test_parasitics.py``: the bar's cross-section split into 40 by 40 filaments and the exact mutual inductance
of parallel filaments summed over every pair. It gives 3.09 pH for the unit's stack (the closed form is 1.6% low),
2.48 pH for the lateral run (0.5% low) and 0.251 pH for the 13 µm via field under a MIM, where the closed form is 14%
low. The filament picture does not hold for a bar shorter than it is wide. That case is a listed miss of the test
suite, and it leaves each MIM lead about 2.4% low.

The bypass of a W-amp's vcc pin makes the rail's length immaterial. The rail variants of the sp bench
(``chain_sp_rail_half`` and ``chain_sp_rail_long``, the estimated rail at 0.5 and 1.5 times its length) must move the
rejection at 105 GHz by less than 1 dB at every corner (Supply rail under Results), and the report that
``make benches`` writes refuses a larger change.

The bench ``parasitic_study`` (``runtap.benches.parasitic_study``, a command bench of signoff) runs the sp bench at each
corner with no planned parasitic, with each kind alone, and with all of them, with the weights of the design (Planned
parasitics under Results). The weights are solved with all of them in, so the other columns show how far each kind
moves the null, the gain and the peak.

Weights
-------

The weight of a tap is the voltage transfer from its tap to its combiner port. Its integer part is the unit count.
Its fraction is the tap's held current against n units at one current per unit, and is set by the sense resistor.
``make weights`` (``runtap.benches.weights``) runs the whole filter as built in ngspice at 105 and 140 GHz at the three
corners, each with and without the supply lead, and moves each fraction and the delay sections' length by a small
step to find their effect on the residual S21(105 GHz)/S21(140 GHz). A linear program then takes the change that
makes the largest of the six residuals least to first order, so the worst case's rejection is maximised and not the
mean's. It holds the sum of the tap currents (the units times the fractions), keeps every fraction inside 0.6 to 1.4
and every knob within a trust step, and of the changes that reach the same worst case it takes the smallest. A step
that leaves the worst case worse is taken again from the best point at half the trust, and the best point seen is
the result. The solver never uses a lossless model, and the per-tap loads, the W-amps' own networks, the planned
parasitics and the output amplifier's slope are all in the runs.

Before it solves, ``make weights`` runs the termination alone at 140 GHz at typical and refuses it unless its
resistance and the magnitude of its impedance lie within the row rterm_resistance of signoff/fir4.toml. The check
runs at typical only, because that row holds the DC resistance and the rppd's own capacitance takes 3 to 4 Ω off at
140 GHz. The extracted termination reads 46.70 − j12.74 Ω at typical and 43.61 − j10.97 Ω at fast, a magnitude of
44.96 Ω under the row's 45 Ω (the solver's termination check on the extraction at each corner, run outside make).
After the solve it compares the fractions and the delay, to the digits that it prints, with ``runtap.design``, and it
fails with a line that names every value that moved, so that a changed solve is never read as a confirmation.

The W-amps load the line reactively at 105 GHz, so the tap voltages there lie 110 to 130° apart and not in quadrature,
and the null needs small end taps. Taps 1 and 4 sit at the least fraction, 0.6, and the delay sections come out
373.2° long at 140 GHz, which puts the null on 105 GHz with those weights. The fraction moves a weight weakly, because
the gain flattens with current near the peak of fT.

Sizing attempts
---------------

The unit counts, the current per unit, M, the networks' scale and the output amplifier's current were chosen from
the runs below, each with the planned parasitics and the weights solved for the worst case. The runs were made
outside make, with the sp deck of ``runtap.benches.parasitic_study`` and the solver of ``runtap.benches.weights`` on
edited copies of the design's parameters, and make does not repeat them. The Monte Carlo figures come from the same
deck with the kit's mismatch sections and seeds 1 to 40, as signoff sets them. The first table used the
termination's schematic. signoff's benches use its extraction, which lowered the slow corner's gain by 0.23 dB and
its peak by 0.9 GHz in the same design (the rows of sense 235 Ω in both tables), so the second table and
``make weights`` use the extraction. Results gives the design's figures again from signoff's runs. The Optuna study of the sizing
replaces this choice later (``plan:study:sizing``).

.. list-table::
   :header-rows: 1

   * - units
     - change
     - delay (°)
     - worst rejection (dB)
     - gain, slow (dB)
     - Icc, fast (mA)
     - S11, worst (dB)
     - peak (GHz)
     - Monte Carlo worst (dB)
   * - 1, 6, 6, 2
     - the landed design with the parasitics, weights re-solved
     - 358.1
     - 49.3
     - 5.03
     - not run
     - −9.43
     - 131.1 to 135.4
     - not run
   * - 1, 6, 6, 2
     - W-amp networks at 0.9, output amplifier at 0.92
     - 367.0
     - 55.3
     - 4.44
     - 18.7
     - −11.3
     - 136.9 to 137.4
     - 37.7 (slow)
   * - 2, 6, 7, 3
     - as above
     - 376.4
     - 49.1
     - 4.90
     - 20.8
     - −10.1
     - 134.0 to 135.4
     - 37.8 (slow)
   * - 2, 7, 7, 2
     - as above
     - 376.0
     - 47.9
     - 4.63
     - 20.7
     - −10.3
     - 134.1 to 135.4
     - 37.6 (slow)
   * - 2, 6, 7, 3
     - output amplifier at 0.88, sense 192 Ω
     - 376.2
     - 52.7
     - 4.40
     - 19.8
     - −10.1
     - 135.6 to 137.8
     - not run
   * - 2, 6, 7, 3
     - M = 6, sense 192 Ω, mirror of 50 fingers
     - 376.2
     - 51.4
     - 5.14
     - 21.2
     - −11.4
     - 135.2 to 137.0
     - not run
   * - 2, 6, 7, 3
     - M = 6, sense 215 Ω, mirror of 52 fingers, weights re-solved
     - 373.5
     - 54.1
     - 5.13
     - 20.25
     - −11.6
     - 135.8 to 137.3
     - 41.4 (slow)
   * - 2, 6, 7, 3
     - M = 6, sense 235 Ω, mirror of 55 fingers, weights re-solved
     - 372.8
     - 55.1
     - 5.13
     - 19.81
     - −11.6
     - 135.9 to 137.3
     - 41.6 (slow)
   * - 3, 6, 7, 3
     - as the row of sense 235 Ω, weights re-solved
     - 383.2
     - 46.0
     - 4.69
     - 20.6
     - −11.8
     - 133.3 to 135.8
     - not run

With the termination's extraction:

.. list-table::
   :header-rows: 1

   * - units
     - change
     - delay (°)
     - worst rejection (dB)
     - gain, slow (dB)
     - Icc, fast (mA)
     - S11, worst (dB)
     - peak (GHz)
     - Monte Carlo worst (dB)
   * - 2, 6, 7, 3
     - sense 235 Ω, mirror of 55 fingers, as in the first table
     - 372.8
     - 53.8
     - 4.90
     - 20.10
     - −11.2
     - 135.0 to 136.7
     - not run
   * - 2, 6, 7, 3
     - sense 235 Ω, mirror of 60 fingers
     - 372.8
     - 53.3
     - 5.16
     - 20.89
     - −11.2
     - 134.8 to 136.4
     - not run
   * - 2, 6, 7, 3
     - sense 250 Ω, mirror of 57 fingers
     - 372.8
     - 52.5
     - 4.84
     - 19.80
     - −11.2
     - 135.0 to 136.7
     - not run
   * - 2, 6, 7, 3
     - sense 250 Ω, mirror of 57 fingers, output amplifier at 0.87, weights re-solved
     - 372.8
     - 56.9
     - 4.74
     - 19.80
     - −11.2
     - 135.4 to 137.3
     - 42.0 (slow)
   * - 2, 6, 7, 3
     - as the row above with a vcc bypass of 3 pF at n̄, weights re-solved (the design)
     - 373.2
     - 57.8
     - 4.78
     - 19.81
     - −11.2
     - 135.4 to 137.3
     - 39.0 (slow)

The vcc bypass was first the size of the stubs' bypasses, 1 pF at n̄. With it, signoff's rail benches moved the
rejection at typical from 61.02 dB to 55.70 dB with the rail at 1.5 times its length (a run of ``make benches``
before the last). At 3 and 8 pF the same deck at typical moved it by at most 0.39 and 0.28 dB before the weights were
solved again, so the design takes 3 pF.

The W-amp networks at 0.85 pushed the solved delay to 390 to 396° for every set of units with two on tap 1. Tap 1 of
one unit carries the largest share of the null's spread alone, about 55% of its variance, estimated from the nominal
outputs of the four W-amps at 105 GHz with a weight sigma that falls as one over the root of the units, so it gets
two units. With two it still carries the largest share, 41 to 43% in the Monte Carlo (Share of the null's spread
under Results), but no longer most of it. Three units on tap 1 need a longer delay, which moves the peak under 135 GHz
at slow.

The plan's targets of 5 dB of gain at slow and 20 mA at fast, with the peak held between 135 and 145 GHz, do not
meet in this design. Current moved from the W-amps to the output amplifier raises the slow gain: with sense 192 Ω
and the termination's schematic, a mirror of 41, 46 and 50 fingers gave 4.40, 4.84 and 5.14 dB at 19.78, 20.57 and
21.19 mA, about 0.05 dB for each 0.1 mA at fast, and the W-amps' current costs less gain than that. Each step of
output current also lowers the peak, by about 0.2 GHz for 5 fingers at slow, and the slow corner's peak is the lowest
of the three. With the extracted termination, the mirror of 60 fingers reaches 5.16 dB but takes 20.89 mA and puts
the peak at 134.8 GHz. The design keeps the current and the peak and misses the gain target by about 0.2 dB, at 4.78 dB
against the specification's 3 dB gain limit. Two changes that cost no current gained little: a W-amp output
damping of 4 Ω in place of 8 Ω and 3 kΩ output shunts in place of 2 kΩ each raised the slow gain by 0.05 dB in the
extracted termination's deck before the weights were solved again, and the shunts took the least µ from 1.05 to
1.03. A third output stage, which the plan names, does not fit the current unless the weighting current falls. The
sizing study takes the three targets up together.

Results
-------

The tables are written by ``runtap.benches.report`` from the runs of ``make benches`` (signoff sim on the schematic, one
thread and one folder per ngspice run). Each figure is the worse of the run with the supply lead and the run without
it.

.. include:: wamp_tables.rst

The bandwidth is the specification's: the contiguous band around 140 GHz in which S21 stays within 3 dB of its
value at 140 GHz, with the edges interpolated between sweep points (chain_sp). S21 does not peak at 140 GHz. The
row of the S21 peak gives the frequency of its maximum over the sweep, taken as the worse of the two runs (the one
farther from 140 GHz), so the band measured from the peak would differ from the specification's. The plan holds
that peak between 135 and 145 GHz at every corner. The row of the least rejection over the mirrored band takes every signal frequency f from 135 to 145 GHz against its image at
245 GHz - f (110 to 100 GHz) and gives the least ratio of the two. The specification gates only the fixed image at
105 GHz, so these two rows are datasheet figures. The filter's post script (``runtap.benches.figures``) computes
both from the S-parameter files of the chain_sp runs.

The untrimmed Monte Carlo row and the supply current row hold together on schematic with the planned parasitics in.
In the kit's 40-sample Monte Carlo of the schematic filter (HBT, rppd, cap_cmim and MOS mismatch together, trims
nominal), every sample holds the plan's 32 dB target before layout at each corner, with the kit's mismatch sections
of that corner (chain_mc, chain_mc_slow and chain_mc_fast). The supply current at fast (chain_op) stays under the
plan's 20 mA target. The gain at slow misses the plan's 5 dB target (Sizing attempts) and meets the specification's
3 dB gain limit, and noise figure, input match, bandwidth, µ and start-up meet their rows at every corner on
schematic. None of these is a sign-off figure. The layout, the extraction and the traced lines are not built, and
every row stays in signoff/pending.

The table Share of the null's spread weighs each tap's weight spread in the Monte Carlo by the tap's level at
105 GHz, its voltage (``tap1_db`` to ``tap4_db`` of chain_mc) times its weight's mean magnitude. The product of that
level and the weight's complex sigma (magnitude and phase together) is the tap's part of the residual's spread, and
its square over the sum for the four taps is the share. The test suite holds the computation to a hand calculation.
Tap 1 of two units still carries the largest share, 41 to 43%, and taps 2 and 3 carry about half of the spread
between them.

The weight spread of the Monte Carlo is held against a model in which each of a tap's n units moves its weight
independently by the change that wamp_area measures for 10% on one unit, so the tap's sigma is that change times
√n. The model's weight is the transfer from the tap to the combiner port, as in chain_mc. The model leaves out the
rppd, cap_cmim and MOS mismatch that the Monte Carlo includes, and its largest gap is the magnitude of tap 4.

wamp_area moves one unit's area through the instance's own ``area`` parameter (``alter``), the parameter that the
kit's mismatch library draws with a 10% sigma, and no copy of the kit's model is made. The error amplifier holds
the tap's current to a few hundredths of a percent, so the current change is compared with the closed form
ΔVBE/(sense drop) on form A, in the table Feedback forms. The ideal ΔVBE = VT·ln(1 + 0.1/4) of one unit in four
gives about 0.6 of the simulated change. unit_vbe shows why: one unit at 0.75 mA needs 1.81 times VT·ln(1.1) less
base-emitter voltage for 10% more area, because the area also scales the junction's series resistances and its
high-injection knee. With that shift, the closed form lies 7 to 14% above the simulation.

Figure ranges
-------------

The post scripts (``runtap.benches.figures``) and the report (``runtap.benches.report``) hold every figure that they
print or report to the range of its kind, and refuse one outside it with one line. A figure's kind is the first row
of the table whose word is one of the parts of its name between underscores, so ``icc_final_ma`` is a supply current
and ``tap1_ic_ma_lead`` a bias current, and a figure of no kind is refused. Each range holds every corner and sample of
this design with room to spare and catches a figure in the wrong unit, not one that is slightly off.
``runtap.benches.figures.RANGES`` carries the same numbers, and a test holds the two equal.

.. list-table::
   :header-rows: 1

   * - figure kind
     - unit
     - least
     - greatest
     - reason
   * - supply current (``icc``)
     - mA
     - 1
     - 100
     - the filter draws 15 to 20 mA and a form 3 mA, so A or uA fall outside
   * - bias current (``ma``)
     - mA
     - 0.1
     - 100
     - a tap draws 0.5 to 4.4 mA, so A or uA fall outside
   * - time (``us``)
     - us
     - 0
     - 20
     - start-up runs last 20 us or less, and an axis in ms or us reads 1,000 or a million times more
   * - frequency (``ghz``)
     - GHz
     - 0
     - 300
     - the sweeps end at 300 GHz, so Hz or MHz fall outside
   * - level (``db``)
     - dB
     - -150
     - 150
     - an amplitude ratio of 3e-8 to 3e7, where a zero vector reads -600 dB
   * - phase (``deg``)
     - deg
     - -360
     - 360
     - an angle, and a weight turned about its centre stays within 270 degrees
   * - change (``pct``)
     - %
     - -100
     - 100
     - no current falls by more than all of it, and no trim or step doubles one
   * - voltage (``vce``)
     - V
     - 0
     - 1.26
     - a DC node between ground and the 1.2 V supply plus 5%, so mV fall outside
   * - mu-factor (``mu``)
     - 1
     - -10
     - 10
     - the least over the sweep, near 1 where a series MIM blocks
   * - ratio (``ratio``)
     - 1
     - 0
     - 10
     - the VBE shift of 10% more area over the ideal one, 1.8 here

The report also refuses a figure that a run gives twice, and a figure of a post script's log that is not in the form
that the post script writes (``%.5e``, the six digits of ``%.6g``), so a number cut anywhere in that log is refused.
ngspice's ``echo`` writes ``%G``, and a number of its that is cut to a shorter number of the same form, ``25.3013`` to
``25.3``, cannot be told from a whole one; only the range catches it, where it can. The files that the post scripts
read head their columns with the vectors' names (``set wr_vecnames``), and the reader refuses a column under another
name, a number that is not in wrdata's form and a last line without its line end.

Limitations
-----------

* Everything here is schematic, with the termination as extracted. No other cell of this document is drawn, so the
  wiring inside the cells and the 5 µm wiring rule enter only as the planned parasitics, which come from a plan of
  the geometry and not from a drawn one.
* The forms study (wamp_forms, wamp_forms_startup) runs on an ideal vcc, and out_amp_sp and out_amp_op have the
  supply lead but no estimate of the on-chip rail. Every other bench here has both.
* The lines between the W-amps and the Wilkinsons, and between the Wilkinsons, have the lengths of a first floor plan
  and no bends. The vcc rail is an estimate: a 20 µm TopMetal1 line over the Metal1 ground, 500 µm from the pin to
  the row and 300 µm between amplifiers, until the floor plan gives the drawn one.
* The closed form of a MIM lead's via field is 14% under the filament sum, and the unit buses are lines without
  their T-junctions.
* The gain at slow misses the plan's 5 dB target before layout (Sizing attempts).
* The trims' range is not yet held against the measured mismatch spread and the dielectric's spread, and the
  calibration search and its bench are not written (``plan:bench:trim``). trim_pins runs on an ideal pin source.
* Each W-amp has its own master current and comparator, so tap_bias feeds only the trims and the output amplifier.
* The temperature rows, the scikit-rf cross-check of the sp bench and the trim search are not run.
* Every sp run passes ngspice's last argument 0, which leaves out the noise correlation that sp computes by default
  and which made a run with the bias's MOS about ten times slower. chain_noise runs a separate .noise analysis.
* The W-amp's two-port µ and the filter's µ approach 1 at low frequencies wherever a port is a series MIM, and the
  2 kΩ shunts at the outputs hold them at about 1.05. The MIM-to-stub junctions and the emitter returns' IR drop
  are not modelled, and stage_wiring in the tap row document shows that such wiring matters.
