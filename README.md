# runtap

Layout primitives and a 4-tap FIR image-reject filter for a D-band heterodyne receiver on IHP SG13G2. The filter is a tapped delay line of 50 ohm microstrip feeding four weighting amplifiers, whose outputs a tree of Wilkinson combiners adds. The taps add in phase at 140 GHz and cancel at the image, 105 GHz. The specification is in `signoff/fir4.limits.toml`.

The Python package `runtap` draws every cell with the kit's own device PCells (library SG13_dev) through `klayout.db`, and writes each cell's schematic from the same parameters. The cells drawn so far are listed below.

| cell | contents | document |
|---|---|---|
| npn13g2_ring | one npn13G2 in a closed ptap guard ring tied to gnd | doc/tap_row.rst |
| tap_row | the four weighting amplifiers' transistors, series MIMs and base feeds in one matched row | doc/tap_row.rst |
| rterm | the delay line's 50 ohm rppd termination to ground | doc/passives.rst |
| riso | the Wilkinson combiner's 100 ohm rppd isolation resistor | doc/passives.rst |
| cmim_array | 2 x 2 cap_cmim units of 5 um, the series MIM of the RF path | doc/passives.rst |
| gallery | every primitive at two or more sizes beside an npn13g2_ring, for DRC and LVS of the primitives | doc/lines.rst, doc/passives.rst |

The cells below exist on schematic only (cells/), and the filter's benches join them with the line network written from the same design parameters.

| cell | contents | document |
|---|---|---|
| wamp | the four weighting amplifiers, each one held-current common-emitter stage with its matching networks | doc/wamp.rst |
| out_amp | the two-stage output amplifier after the combiner tree, with its PMOS turnaround and reference diodes | doc/wamp.rst |
| tap_bias | the rppd master current and the sg13_lv_nmos mirrors to the output amplifier and the trims | doc/wamp.rst |
| chain_lines | the transformer, delay sections, the lines of the first floor plan and the Wilkinson tree as line ladders | doc/wamp.rst |

The line primitives `microstrip` and `meander` (`runtap.cells.lines`) draw TopMetal2 paths over a Metal1 ground and write their ngspice ladders from the closed-form covered-line model in `runtap.models.line_model`. doc/lines.rst gives the model, the widths for 50 and 70.7 ohm, its comparisons with ngspice, a quasi-static solve and scikit-rf, and the delay budget of a delay section (`runtap.benches.delay_budget`). The lumped primitives `cmim_array` and `rppd_termination` (`runtap.cells.passives`) and the combiner `wilkinson` (`runtap.cells.wilkinson`) write their schematics and their models beside the layout, and doc/passives.rst compares the models with a hand calculation and with extraction.

The filter's hand analysis after the reference dissertation (response, delay line and tap noise model) is in `runtap.analysis.fir`, and doc/hand_analysis.rst compares it with the dissertation's reference case and with ngspice. doc/distributed_amplifier.rst recomputes the distributed-amplifier worked example and compares it with an ideal ngspice artificial line.

## Packages

`runtap` is split by role. A package imports only from itself and from the packages above it in the table, and `tests/test_layers.py` fails on an import that goes up or round in a circle.

| package | role | modules |
|---|---|---|
| `runtap.design` | the design's parameters, read by every role | `design` |
| `runtap.kit` | kit data, drawing helpers and input checks | `stack` (layers and ITF), `devices` (the kit's PCells), `draw`, `rst`, `inputs` (argument and file checks), `files` (writes that leave an unchanged file untouched) |
| `runtap.models` | line model, the planned parasitics' closed forms, SPICE writing and running | `line_model`, `parasitics`, `spice` |
| `runtap.checks` | read-back and checks of drawn layouts | `readback`, `tracer`, `mesh`, `rings`, `emitter_return` |
| `runtap.cells` | each cell draws its layout and writes its subcircuit | `npn`, `lines`, `passives`, `wilkinson`, `gallery`, `tap_row`, `wamp`, `out_amp`, `tap_bias`, `chain`, `planned`, `shared`, `netlist`, `build` |
| `runtap.analysis` | hand analysis, reference case, distributed amplifier | `fir`, `reference`, `distributed` |
| `runtap.benches` | deck writers, figures, report, weights, model proofs, delay budget, the parasitics' study | `decks`, `figures`, `trim_pins`, `report`, `weights`, `line_proofs`, `passive_proofs`, `delay_budget`, `row_return`, `parasitic_study` |

## Use

The kit must be in `$PDK_ROOT/ihp-sg13g2`, and ngspice, Magic, Netgen, KLayout, `signoff` and python3 (3.11 or later) with its venv module must be on the path. On first use `make` and `make test` create a Python environment with the packages pinned in `constraints.txt` in `~/.cache/runtap/venv-HASH` (the variable `VENV`, keyed by a hash of the pins), outside the tree so that signoff's fault copies do not carry it. That first step fetches the pinned packages from PyPI, psutil among them because the kit's KLayout PCell modules import it. The package itself is not installed there: make puts the clone's own tree first on `PYTHONPATH`, so two clones that share one HOME each run their own code. After `git clone` the two commands below need no other step.

`make` rebuilds only what changed. Each target depends on the sources of its role and the roles below it and on its inputs, and each bench on its deck, the schematics, the layouts and the signoff configuration. Writers write under a temporary name, rename when done and leave a file whose text would not change untouched, and a failed target leaves no output that a later run trusts.

| command | what it does |
|---|---|
| `make` | builds every layout (build/gds), schematic (cells/) and generated bench (benches/), runs the benches that exist and writes doc/wamp_tables.rst |
| `make test` | runs the tests, prints `signoff/pending` and runs `signoff run signoff/fir4.toml` |
| `make check-rings` | the guard-ring check on every drawn layout |
| `make lines` | runs the line model's proofs against ngspice (`make line-proofs`) and its comparison with a quasi-static solve, and writes their tables in doc/ |
| `make delay-budget` | solves the meander's leg coupling, the finite ground and the dielectric's spread, runs the amplifiers' tap loads at three corners and writes the delay budget's tables in doc/ (minutes; not part of `make`) |
| `make passives` | runs the Wilkinson, MIM array and termination models in ngspice against a hand calculation and writes their table in doc/ |
| `make returns` | measures the tap row's emitter return from its GDS on a resistive mesh and writes its table in doc/ and the bench deck benches/row_return.sp |
| `make weights` | checks the termination at 140 GHz, solves the tap weights' fractions and the delay sections' length that null 105 GHz in the schematic filter at the three corners, and fails when the solve differs from `runtap.design` |
| `make reference` | writes the reference-case decks, runs the hand analysis against ngspice and the distributed-amplifier example's deck |

`.ci/run` does all of this from a clean clone. On a machine of 8 cores, with the environment already installed, the first `make` of a clean clone took 299 s and `make test` 205 s (a timed run in a fresh clone of the trim_pins change). Installing the environment adds a few minutes more.

## Results

The filter's figures at the three corners are in doc/wamp_tables.rst, which `make` writes from the runs of `signoff sim`. Each run keeps its own folder, build/signoff/fir4.sim.BENCH/spec/, with one folder for each corner (and each Monte Carlo sample) that holds the deck (run.sp), the simulator's log (run.log) and the files that the post script reads. A figure that the deck echoes stands in run.log as `name = value`, and a figure that a post script computes stands in post.log the same way; `signoff sim` prints both for each corner. table.md and values.csv beside them hold only the rows that signoff judges, so for every bench but rterm_dc and riso_dc they hold only their header. The trim pins' operating points stand in trim_pins' run.log as `trim_point` lines, which `runtap.benches.trim_pins` reads. The filter's S-parameters are in build/signoff/fir4.sim.chain_sp/spec/chain_sp/CORNER/: s_lead.txt and s_bare.txt (0.5 to 300 GHz, with and without the supply lead) and s_lead_low.txt and s_bare_low.txt (the low sweep), written by ngspice's wrdata under a first line of the vectors' names (`set wr_vecnames`), with a frequency, a real and an imaginary column for each of s11, s12, s21 and s22. The weighting amplifiers' files are in the same place under wamp_sp_tap1 to 4. The sp bench with the estimated vcc rail at half and one and a half times its length runs as chain_sp_rail_half and chain_sp_rail_long, and the command bench parasitic_study keeps one folder for each variant of the planned parasitics under its corner's folder.

While `signoff/pending` holds rows, `make test` ends in `SIGNOFF OPEN`: its `fail` lines are the open rows, each named in the pending list, and it exits 0. Any other failure ends in `SIGNOFF FAIL` and exits non-zero. build/signoff/fir4/report.json holds the verdict and every item.

## Sign-off

The project needs the tool `signoff`, which is installed on the design machines and is not part of this repository. It runs the kit's DRC, Magic and Netgen LVS, the RC extraction, the specification's benches over corners and mismatch, and the planted faults. A block is signed off only when its last line reads `SIGNOFF PASS`. The items not met yet are listed in `signoff/pending`, which `make test` prints.

Every Python package that the project names (klayout, numpy, scipy, scikit-rf, optuna, pymoo, pytest) is served by PyPI.
