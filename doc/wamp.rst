Weighting amplifiers, output amplifier and bias
===============================================

Design
------

The filter on schematic is the constant-Z0 delay line of the plan with one held-current common-emitter npn13G2 stage
per tap, a Wilkinson tree and a shared output amplifier. A quarter-wave transformer matches the 50 Ω port to the
loaded line. Three 50 Ω delay sections join taps 1 to 4, and the line ends in the rppd termination ``rterm``. Each
tap feeds one weighting amplifier (W-amp), the three Wilkinsons of the combiner's model add the W-amps' outputs, and
``out_amp`` carries the gain to ``rf_out``. All supply current comes from one vcc pin, fed in every bench through a
lead of 1 nH and 0.5 Ω and through an estimated on-chip rail (below).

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
     - rf_in, tap1 to tap4, out1 to out4, combined, vcc, rail1 to rail4, gnd
     - the transformer, the delay sections, the vcc rail and the Wilkinson tree

The benches join the cells by their ports (``runtap.cells.chain.composition``), as the layout's benches will join the
extracted cells to the traced lines. signoff supplies the cells' schematics, since none of them is drawn yet.

Weighting amplifier
-------------------

Each W-amp is one common-emitter stage of n separately drawn npn13G2 units (Nx = 1), whose emitters go to gnd. The
input network is a shunt stub at the tap, ending on a bypass MIM, and a series MIM to the bases. The output network
is a shunt stub from the collectors to the sense node, which a bypass MIM holds at RF ground, and a series MIM to
the combiner's port. An 8 Ω rppd in series with the output bypass damps the stage, which is not unconditionally
stable at the fast corner without it. A 2 kΩ rppd from the output port to gnd keeps µ above 1 at low frequencies,
where the series MIM would leave the port lossless and µ would fall to 1, and costs about 0.1 dB.

The networks are designed for the mean unit count n̄ and scaled to tap k by n̄/n_k. MIMs scale as n_k/n̄, stubs
keep the reactance of n̄/n_k times the designed stub at 140 GHz, and tap k loads the line with M·Z0·n̄/n_k. A stub
is drawn at its scaled impedance where that lies between 20 and 80 Ω (67 and 4 µm of TopMetal2) and otherwise at
the nearer bound, with its length giving the reactance.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - units per tap, taps 1 to 4
     - 1, 6, 6, 2 (n̄ = 3.75)
   * - loading M
     - 4, so the taps load the line with 750, 125, 125 and 375 Ω
   * - input network at n̄
     - series MIM 60 fF, shunt stub 40 Ω and 57° to a 1 pF bypass
   * - output network at n̄
     - series MIM 150 fF, shunt stub 40 Ω and 58° to an 8 Ω rppd and a 1 pF bypass, 2 kΩ shunt at the port
   * - sense resistor
     - 176 Ω for one unit at fraction 1, scaled as 1/(n f)
   * - fractions f, taps 1 to 4
     - 0.9591, 0.8323, 1.2378, 1.0016, set by ``make weights`` (Weights)
   * - delay sections
     - 360.073° at 140 GHz, set by ``make weights``

The collector current is held by an error amplifier. A master current from an rppd into a diode-connected
sg13_lv_nmos runs through a reference rppd from vcc, and a common-gate sg13_lv_pmos pair compares the reference's
drop with the drop on the sense resistor, about 0.14 V. Its output pulls the base feed down through an
sg13_lv_nmos. The compensation MIM (5.4 pF) and its zero rppd return to vcc, so that a supply ramp lifts the error
node and the tap starts with its current off. Each W-amp has its own master and comparator. The current then follows
resistor ratios and the rppd sheet, and hardly the HBT area (Area). The simplest form, in which the base is fed from
the sense node through an rppd, stays in the design parameters (``feedback = "resistor"``) and in the study below.

The trim of tap k is an sg13_lv_nmos in tap_bias whose drain sinks current from the sense node. Because the error
amplifier holds the sense resistor's current, each µA of trim current takes about 1 µA from the collector. Its gate
is the pin trimK, tied to the master's gate through 25 kΩ, so an open pin gives the nominal trim current and a
calibration source can overdrive it.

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
over the three corners.

.. list-table::
   :header-rows: 1

   * - element
     - stage 1
     - stage 2
   * - series MIM side
     - 5.58 µm at the input
     - 4.51 µm between the stages, 3.10 µm at the output
   * - base stub
     - 57.0 Ω (11.6 µm) by 102.5 µm
     - 80.8 Ω (3.84 µm) by 278.5 µm
   * - collector stub
     - 58.3 Ω (11.0 µm) by 144.5 µm
     - 79.7 Ω (4.08 µm) by 126.0 µm
   * - base feed, stage and reference
     - 2 kΩ and 4 kΩ
     - 2 kΩ and 4 kΩ

Each stage is biased as the plan asks. tap_bias sinks 0.05 mA from the pin biasN, which is the drain and gate of a
diode-connected sg13_lv_pmos (two 8 µm fingers, L = 0.3 µm). A mirror of 41 fingers turns it into about 0.9 mA into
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

Weights
-------

The weight of a tap is the voltage transfer from its tap to its combiner port. Its integer part is the unit count.
Its fraction is the tap's held current against n units at one current per unit, and is set by the sense resistor.
``make weights`` (``runtap.benches.weights``) runs the whole filter as built in ngspice at 105 and 140 GHz at the three
corners, on vcc without the supply lead, moves each fraction and the delay sections' length by a small step to find their effect on the residual
S21(105 GHz)/S21(140 GHz), and takes the least change that nulls the corners' mean residual, three times. The
solver never uses a lossless model, and the per-tap loads, the W-amps' own networks and the output amplifier's
slope are all in the runs. The residual moves almost alike at the three corners, so fitting each corner apart would
take large moves for small gains. The null is therefore deepest at typical, and each corner's own W-amp phase shift
sets its depth (Results).

M = 4, the unit counts and the current per unit are hand-picked. The unit counts were taken from the same residual
during design, as the set whose fractions needed the least change from 1. The fraction moves a weight
weakly, because the gain flattens with current near the peak of fT, so the fractions are allowed from 0.6 to 1.4.
The current per unit is 0.65 to 0.67 mA at typical for a fraction of 1 (chain_op), set by the 176 Ω sense
resistor of one unit, which leaves room at the fast corner.

Results
-------

The tables are written by ``runtap.benches.report`` from the runs of ``make benches`` (signoff sim on the schematic, one
thread and one folder per ngspice run). Each figure is the worse of the run with the supply lead and the run without
it.

.. include:: wamp_tables.rst

The bandwidth is the specification's: the contiguous band around 140 GHz in which S21 stays within 3 dB of its
value at 140 GHz, with the edges interpolated between sweep points (chain_sp). S21 does not peak at 140 GHz. The
row of the S21 peak gives the frequency of its maximum over the sweep, taken as the worse of the two runs (the one
farther from 140 GHz), so the band measured from the peak would differ from the specification's. The runs with the
supply lead alone peak at 133.5 GHz at typical and 131.8 GHz at fast (chain_sp, s_lead.txt), the figures of design
review row 29. The row of the
least rejection over the mirrored band takes every signal frequency f from 135 to 145 GHz against its image at
245 GHz - f (110 to 100 GHz) and gives the least ratio of the two. The specification gates only the fixed image at
105 GHz, so these two rows are datasheet figures. The filter's post script (``runtap.benches.figures``) computes
both from the S-parameter files of the chain_sp runs.

The untrimmed Monte Carlo row and the supply current row hold together on schematic, at the fast corner too. In
the kit's 40-sample Monte Carlo of the schematic filter (HBT, rppd, cap_cmim and MOS mismatch together, trims
nominal), every sample holds at least 30 dB at each corner, with the kit's mismatch sections of that corner
(chain_mc, chain_mc_slow and chain_mc_fast). The fast corner has the least margin, and the supply current there
(chain_op) is well under the specification's 24 mA supply limit. The gain at the slow corner meets the plan's 5 dB
target before extraction, and noise figure, input match, bandwidth, µ and start-up meet their rows at every corner
on schematic. None of these
is a sign-off figure. The layout, the extraction and the traced lines are not built, and every row stays in
signoff/pending.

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

Limitations
-----------

* Everything here is schematic. No cell of this document is drawn, so no figure includes extraction, the wiring
  inside the cells or the 5 µm wiring rule.
* The forms study (wamp_forms, wamp_forms_startup) runs on an ideal vcc, and out_amp_sp and out_amp_op have the
  supply lead but no estimate of the on-chip rail. Every other bench here has both.
* The lines between the W-amps and the Wilkinsons, and between the Wilkinsons, have zero length in chain_lines. The
  vcc rail is an estimate: a 20 µm TopMetal1 line over the Metal1 ground, 500 µm from the pin to the row and 300 µm
  between amplifiers, until the floor plan gives the drawn one.
* The null is solved on the corners' mean, so the nominal rejection is lower at the slow and fast corners than at
  typical. Each W-amp's phase at 105 GHz moves with the corner by a different amount, because the taps' networks
  are not exact scaled copies (tap 1's stubs are held at 80 Ω) and each tap sees a different load.
* The trims sink 0.05 mA for each unit, about 7% of a tap's current. Their range is not sized for the dielectric
  spread of the plan's delay budget, and the calibration search and its bench are not written
  (``plan:bench:trim``).
* Each W-amp has its own master current and comparator, so tap_bias feeds only the trims and the output amplifier.
* The temperature rows, the scikit-rf cross-check of the sp bench and the trim search are not run.
* Every sp run passes ngspice's last argument 0, which leaves out the noise correlation that sp computes by default
  and which made a run with the bias's MOS about ten times slower. chain_noise runs a separate .noise analysis.
* The W-amp's two-port µ and the filter's µ approach 1 at low frequencies wherever a port is a series MIM, and the
  2 kΩ shunts at the outputs hold them at about 1.05. Between the elements nothing is modelled yet (MIM-to-stub
  junctions, leads to the units, emitter returns), and stage_wiring in the tap row document shows that these matter.
