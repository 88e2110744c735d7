PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim test check clean

all: rtl

rtl: build/rx_seq.vvp

build/rx_seq.vvp: rtl/rx_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

sim: rtl
	signoff sim signoff/rx315.toml rx --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

check: test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

.PHONY: layout layout-plot

layout: build/layout/rx_lo.gds

build/layout/rx_lo.gds: layout/rx_lo.tcl spice/rx_lo.spice
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rx_lo.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep -q "^layout written" build/layout.log || (tail -20 build/layout.log; exit 1)

layout-plot: doc/rx_lo_layout.png

doc/rx_lo_layout.png: build/layout/rx_lo.gds layout/plot.py
	$(PYTHON_KLAYOUT) layout/plot.py $< $@ --width 800
