# the project's python environment lives outside the tree, where signoff's fault copies do not carry it
VENV ?= $(HOME)/.cache/runtap/venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
# numpy's AVX-512 kernels round exp and log apart from its AVX2 ones, which moves the ladder fits in their
# seventh digit, so every machine uses the AVX2 kernels that wrote the committed netlists and tables
export NPY_DISABLE_CPU_FEATURES := X86_V4 AVX512_ICL AVX512_SPR
STAMP := $(VENV)/runtap-$(shell cat pyproject.toml constraints.txt | sha256sum | cut -c1-16)
# the kit's Monte Carlo of the schematic filter
SAMPLES ?= 40
RINGED := $(addprefix build/gds/,npn13g2_ring.gds tap_row.gds gallery.gds)
GDS := $(RINGED) $(addprefix build/gds/,rterm.gds riso.gds cmim_array.gds)
SOURCES := $(wildcard runtap/*.py)

.PHONY: all environment gds netlists reference lines line-proofs delay-budget passives returns benches weights test check-rings clean

all: gds netlists reference lines passives returns benches

# a phony recipe that tests its stamp, so that make -B in a fault copy installs nothing
environment:
	@test -f $(STAMP) || { \
		echo "make: installing the python environment in $(VENV)"; \
		python3 -m venv $(VENV) && \
		$(VENV)/bin/pip install -q --disable-pip-version-check -c constraints.txt -e . && \
		rm -f $(VENV)/runtap-* && touch $(STAMP); }

gds: $(GDS)

$(GDS) &: $(SOURCES) | environment
	$(PYTHON) -m runtap.cells.build build/gds

netlists: environment
	$(PYTHON) -m runtap.cells.netlist cells
	$(PYTHON) -m runtap.benches.decks benches

# the fractions of the tap weights and the delay sections' length that null 105 GHz in the filter as built
weights: netlists
	$(PYTHON) -m runtap.benches.weights build/weights

# hand analysis against ngspice on the dissertation's reference case
reference: environment
	$(PYTHON) -m runtap.analysis.reference decks benches/reference
	$(PYTHON) -m runtap.analysis.reference report tests/fixtures/dissertation_chapter4.toml benches/reference build/reference doc/hand_analysis_tables.rst
	$(PYTHON) -m runtap.analysis.distributed build/reference/distributed > build/reference/distributed_amplifier_tables.rst

# line model against ngspice, a quasi-static solve and scikit-rf
lines: line-proofs
	$(PYTHON) tests/line_model_table.py doc/line_model_table.rst

line-proofs: environment
	$(PYTHON) -m runtap.benches.line_proofs build/line_proofs doc/line_proofs_table.rst doc/line_figures_table.rst

# the delay budget of a section from the quasi-static solve, the line models and the amplifiers as built;
# it takes minutes, so neither make nor CI runs it, and a test recomputes one row of its tables
delay-budget: environment
	OPENBLAS_NUM_THREADS=1 $(PYTHON) tests/delay_budget_table.py build/delay_budget doc

# the divider, the array and the termination models against a hand calculation
passives: environment
	$(PYTHON) -m runtap.benches.passive_proofs build/passive_proofs doc/passive_proofs_table.rst

# the tap row's emitter return from its drawn metal and vias, and the bench that uses it
returns: gds
	$(PYTHON) -m runtap.benches.row_return build/gds/tap_row.gds benches/row_return.sp doc/tap_row_return_table.rst

benches: gds netlists returns
	signoff sim signoff/fir4.toml row_op
	signoff sim signoff/fir4.toml row_op --schematic
	signoff sim signoff/fir4.toml row_return --corner typical
	signoff sim signoff/fir4.toml unit_mismatch --corner typical --samples 40
	signoff sim signoff/fir4.toml stage_wiring
	signoff sim signoff/fir4.toml rterm_dc
	signoff sim signoff/fir4.toml riso_dc
	signoff sim signoff/fir4.toml cmim_ac
	signoff sim signoff/fir4.toml wamp_forms
	signoff sim signoff/fir4.toml wamp_forms_startup
	signoff sim signoff/fir4.toml wamp_sp_tap1
	signoff sim signoff/fir4.toml wamp_sp_tap2
	signoff sim signoff/fir4.toml wamp_sp_tap3
	signoff sim signoff/fir4.toml wamp_sp_tap4
	signoff sim signoff/fir4.toml wamp_area --corner typical
	signoff sim signoff/fir4.toml unit_vbe --corner typical
	signoff sim signoff/fir4.toml out_amp_sp
	signoff sim signoff/fir4.toml out_amp_op
	signoff sim signoff/fir4.toml chain_sp
	signoff sim signoff/fir4.toml chain_noise
	signoff sim signoff/fir4.toml chain_op
	signoff sim signoff/fir4.toml bias_startup
	signoff sim signoff/fir4.toml chain_mc --corner typical --samples $(SAMPLES)
	signoff sim signoff/fir4.toml chain_mc_slow --corner slow --samples $(SAMPLES)
	signoff sim signoff/fir4.toml chain_mc_fast --corner fast --samples $(SAMPLES)
	$(PYTHON) -m runtap.benches.report build/signoff doc/wamp_tables.rst $(SAMPLES)

check-rings: gds
	$(PYTHON) -m runtap.checks.rings $(RINGED)

test: gds
	$(PYTHON) -m pytest -q
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/fir4.toml

clean:
	rm -rf build
