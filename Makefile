# the environment holds only the pinned packages, keyed by their pins, and every clone runs its own tree
# through PYTHONPATH; it lives outside the tree, where signoff's fault copies do not carry it
PINS := $(shell cat pyproject.toml constraints.txt | sha256sum | cut -c1-16)
VENV ?= $(HOME)/.cache/runtap/venv-$(PINS)
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
# numpy's AVX-512 kernels round exp and log apart from its AVX2 ones, so every machine uses the AVX2 kernels
# that wrote the committed tables; the ladder fits end in a Gauss-Newton polish that uses neither
export NPY_DISABLE_CPU_FEATURES := X86_V4 AVX512_ICL AVX512_SPR
# the kit's Monte Carlo of the schematic filter
SAMPLES ?= 40

.DELETE_ON_ERROR:

# sources by role; a role imports only its own and those listed before it
KIT := runtap/__init__.py runtap/design.py $(wildcard runtap/kit/*.py)
MODELS := $(KIT) $(wildcard runtap/models/*.py)
CHECKS := $(MODELS) $(wildcard runtap/checks/*.py)
CELLS := $(CHECKS) $(wildcard runtap/cells/*.py)
ANALYSIS := $(MODELS) $(wildcard runtap/analysis/*.py)

RINGED := $(addprefix build/gds/,npn13g2_ring.gds tap_row.gds gallery.gds)
GDS := $(RINGED) $(addprefix build/gds/,rterm.gds riso.gds cmim_array.gds)
SCHEMATICS := $(wildcard cells/*.spice)
DECKS := $(filter-out benches/row_return.sp,$(wildcard benches/*.sp))
SETUP := signoff/fir4.toml signoff/fir4.limits.toml

.PHONY: all environment gds netlists reference lines line-proofs delay-budget passives returns benches weights test \
	check-rings clean

all: gds netlists reference lines passives returns benches

# the environment is installed only where its stamp is missing, so that make -B in a fault copy installs
# nothing and a second make has no recipe to run
ifeq ($(wildcard $(VENV)/installed),)
environment:
	@echo "make: installing the pinned python packages in $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -c constraints.txt \
		$$(python3 -c 'import tomllib; print(*tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"])')
	touch $(VENV)/installed
else
environment:
endif

# a writer leaves a file that would not change untouched, so the empty rules of a stamp's outputs let make
# see which of them did change
gds: build/stamps/gds
$(GDS): build/stamps/gds ;
build/stamps/gds: $(CELLS) | environment
	$(PYTHON) -m runtap.cells.build build/gds
	@mkdir -p $(@D) && touch $@

netlists: build/stamps/netlists
$(SCHEMATICS) $(DECKS): build/stamps/netlists ;
build/stamps/netlists: $(CELLS) runtap/benches/decks.py | environment
	$(PYTHON) -m runtap.cells.netlist cells
	$(PYTHON) -m runtap.benches.decks benches
	@mkdir -p $(@D) && touch $@

# the fractions of the tap weights and the delay sections' length that null 105 GHz in the filter as built,
# with the termination that signoff extracted for chain_sp; the target fails and names every value that
# moved when the solve differs from the fractions and delay committed in runtap.design
weights: build/sims/chain_sp
	$(PYTHON) -m runtap.benches.weights build/weights build/signoff/fir4.sim.chain_sp/netlists/rterm.spice

# hand analysis against ngspice on the dissertation's reference case
reference: build/stamps/reference
build/stamps/reference: $(ANALYSIS) tests/fixtures/dissertation_chapter4.toml benches/reference/distributed_amplifier.sp \
		| environment
	$(PYTHON) -m runtap.analysis.reference decks benches/reference
	$(PYTHON) -m runtap.analysis.reference report tests/fixtures/dissertation_chapter4.toml benches/reference \
		build/reference doc/hand_analysis_tables.rst
	$(PYTHON) -m runtap.analysis.distributed build/reference/distributed > build/reference/.distributed_amplifier_tables.rst
	mv build/reference/.distributed_amplifier_tables.rst build/reference/distributed_amplifier_tables.rst
	@mkdir -p $(@D) && touch $@

# line model against ngspice, a quasi-static solve and scikit-rf
lines: build/stamps/lines
build/stamps/lines: build/stamps/line-proofs $(MODELS) tests/line_model_table.py tests/quasistatic.py
	$(PYTHON) tests/line_model_table.py doc/line_model_table.rst
	@mkdir -p $(@D) && touch $@

line-proofs: build/stamps/line-proofs
build/stamps/line-proofs: $(CELLS) runtap/benches/line_proofs.py | environment
	$(PYTHON) -m runtap.benches.line_proofs build/line_proofs doc/line_proofs_table.rst doc/line_figures_table.rst
	@mkdir -p $(@D) && touch $@

# the delay budget of a section from the quasi-static solve, the line models and the amplifiers as built;
# it takes minutes, so neither make nor CI runs it, and a test recomputes one row of its tables
delay-budget: environment
	OPENBLAS_NUM_THREADS=1 $(PYTHON) tests/delay_budget_table.py build/delay_budget doc

# the divider, the array and the termination models against a hand calculation
passives: build/stamps/passives
build/stamps/passives: $(CELLS) runtap/benches/passive_proofs.py | environment
	$(PYTHON) -m runtap.benches.passive_proofs build/passive_proofs doc/passive_proofs_table.rst
	@mkdir -p $(@D) && touch $@

# the tap row's emitter return from its drawn metal and vias, and the bench that uses it
returns: build/stamps/returns
benches/row_return.sp doc/tap_row_return_table.rst: build/stamps/returns ;
build/stamps/returns: build/gds/tap_row.gds $(CELLS) runtap/benches/row_return.py | environment
	$(PYTHON) -m runtap.benches.row_return build/gds/tap_row.gds benches/row_return.sp doc/tap_row_return_table.rst
	@mkdir -p $(@D) && touch $@

# one stamp for each signoff sim, from its name, deck and options; every run reads the schematics, the
# layouts, the configuration and the post script
define simulation
SIMULATIONS += build/sims/$(1)
build/sims/$(1): $(2) $(SCHEMATICS) $(GDS) $(SETUP) runtap/benches/figures.py | environment
	signoff sim signoff/fir4.toml $(3)
	@mkdir -p $$(@D) && touch $$@
endef
$(eval $(call simulation,row_op,benches/row_op.sp,row_op))
$(eval $(call simulation,row_op_schematic,benches/row_op.sp,row_op --schematic))
$(eval $(call simulation,row_return,benches/row_return.sp,row_return --corner typical))
$(eval $(call simulation,unit_mismatch,benches/unit_mismatch.sp,unit_mismatch --corner typical --samples 40))
$(eval $(call simulation,stage_wiring,benches/stage_wiring.sp,stage_wiring))
$(eval $(call simulation,rterm_dc,benches/rterm_dc.sp,rterm_dc))
$(eval $(call simulation,riso_dc,benches/riso_dc.sp,riso_dc))
$(eval $(call simulation,cmim_ac,benches/cmim_ac.sp,cmim_ac))
$(eval $(call simulation,wamp_forms,benches/wamp_forms.sp,wamp_forms))
$(eval $(call simulation,wamp_forms_startup,benches/wamp_forms_startup.sp,wamp_forms_startup))
$(foreach tap,1 2 3 4,$(eval $(call simulation,wamp_sp_tap$(tap),benches/wamp_sp_tap$(tap).sp,wamp_sp_tap$(tap))))
$(eval $(call simulation,wamp_area,benches/wamp_area.sp,wamp_area --corner typical))
$(eval $(call simulation,unit_vbe,benches/unit_vbe.sp,unit_vbe --corner typical))
$(eval $(call simulation,out_amp_sp,benches/out_amp_sp.sp,out_amp_sp))
$(eval $(call simulation,out_amp_op,benches/out_amp_op.sp,out_amp_op))
$(eval $(call simulation,chain_sp,benches/chain_sp.sp,chain_sp))
$(eval $(call simulation,parasitic_study,runtap/benches/parasitic_study.py $(CELLS) runtap/benches/decks.py \
	runtap/benches/weights.py,parasitic_study))
$(foreach rail,half long,$(eval $(call simulation,chain_sp_rail_$(rail),benches/chain_sp_rail_$(rail).sp,chain_sp_rail_$(rail))))
$(eval $(call simulation,chain_noise,benches/chain_noise.sp,chain_noise))
$(eval $(call simulation,chain_op,benches/chain_op.sp,chain_op))
$(eval $(call simulation,bias_startup,benches/bias_startup.sp,bias_startup))
$(eval $(call simulation,trim_pins,benches/trim_pins.sp runtap/benches/trim_pins.py,trim_pins))
$(eval $(call simulation,chain_mc_$(SAMPLES),benches/chain_mc.sp,chain_mc --corner typical --samples $(SAMPLES)))
$(eval $(call simulation,chain_mc_slow_$(SAMPLES),benches/chain_mc.sp,chain_mc_slow --corner slow --samples $(SAMPLES)))
$(eval $(call simulation,chain_mc_fast_$(SAMPLES),benches/chain_mc.sp,chain_mc_fast --corner fast --samples $(SAMPLES)))

benches: build/stamps/report
doc/wamp_tables.rst: build/stamps/report ;
build/stamps/report: $(SIMULATIONS) $(CELLS) runtap/benches/report.py | environment
	$(PYTHON) -m runtap.benches.report build/signoff doc/wamp_tables.rst $(SAMPLES)
	@mkdir -p $(@D) && touch $@

check-rings: gds
	$(PYTHON) -m runtap.checks.rings $(RINGED)

test: gds
	$(PYTHON) -m pytest -q
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/fir4.toml

clean:
	rm -rf build
