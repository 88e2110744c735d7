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
