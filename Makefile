PYTHON ?= python3
GDS := build/gds/npn13g2_ring.gds build/gds/tap_row.gds
SOURCES := $(wildcard runtap/*.py)

.PHONY: all gds netlists benches test check-rings clean

all: gds netlists benches

gds: $(GDS)

$(GDS) &: $(SOURCES)
	$(PYTHON) -m runtap.build build/gds

netlists:
	$(PYTHON) -m runtap.netlist cells

benches: gds netlists
	signoff sim signoff/fir4.toml row_op
	signoff sim signoff/fir4.toml row_op --schematic
	signoff sim signoff/fir4.toml unit_mismatch --corner typical --samples 40
	signoff sim signoff/fir4.toml stage_wiring

check-rings: gds
	$(PYTHON) -m runtap.check_rings $(GDS)

test: gds
	$(PYTHON) -m pytest -q
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/fir4.toml

clean:
	rm -rf build
