PYTHON ?= python3
CORNER ?= tt
SIMFLAGS ?=
JOBS ?=
CORES := $(if $(JOBS),-j $(JOBS))
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml signoff/study_%.toml,$(wildcard signoff/*.toml))
BENCHES := rx phases testmode opamp_loop startup startup_hot desense hr hr_nominal model
REVIEWS := review_reference review_rotated_path review_raised_r2 review_tripled_miller

.PHONY: all rtl packages sim test check review stages hr_check clean $(BENCHES) $(REVIEWS)

all: rtl extracted

rtl: build/rx_seq.vvp

build/rx_seq.vvp: rtl/rx_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

packages:
	@$(PYTHON) -c "import numpy, pytest" 2> /dev/null || \
		(echo "installing numpy and pytest with pip"; $(PYTHON) -m pip install numpy pytest)

# CPU minutes of one run of each bench (one corner, sample and setting), from CI runs on
# the design machine, for the message printed before a run starts
MINUTES_rx := 6
MINUTES_phases := 0.5
MINUTES_testmode := 12
MINUTES_opamp_loop := 0.1
MINUTES_startup := 0.5
MINUTES_startup_hot := 0.5
MINUTES_desense := 4.5
MINUTES_hr := 3
MINUTES_hr_nominal := 0.5
MINUTES_model := 6

# one bench at one corner, for example make phases CORNER=slow_cold
$(BENCHES): rtl packages extracted
	@echo "$@ at $(CORNER): signoff sim runs one deck for each sample and setting of the rows at that corner,"
	@echo "about $(MINUTES_$@) CPU minutes each, several at once on the free cores"
	signoff sim signoff/rx315.toml $@ --corner $(CORNER) $(CORES) $(SIMFLAGS)

sim: rx

test: rtl packages
	$(PYTHON) -m pytest -q tests

check: test extracted
	@echo "signoff run on $(CONFIGS): about 150 CPU minutes, 25 minutes on 8 cores"
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@# the configurations run side by side, each into its own log, because the
	@# receiver's last benches leave most cores idle; the logs follow in order
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		(signoff run $$config $(CORES) > build/check_$$name.log 2>&1; echo $$? > build/check_$$name.rc) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/check_$$name.log; \
		[ "$$(cat build/check_$$name.rc)" = 0 ] || status=1; \
	done; \
	exit $$status

# mismatch split of the phase generator by stage, 30 samples at slow_cold, outside CI
stages: rtl packages
	@echo "stages: the stage deck of the schematic generator in 30 mismatch samples at slow_cold"
	signoff sim signoff/study_stages.toml stages --corner slow_cold $(CORES)

# transistor HR at 3 f_LO and 5 f_LO against the model fed with the same samples, outside CI
hr_check: rtl packages extracted
	@echo "hr_check: 9 tone runs of the receiver and 3 testmode runs, about 80 CPU minutes"
	signoff sim signoff/study_hr_check.toml tones testmode frontend $(CORES) --out build/signoff/study_hr_check \
		|| echo "hr_check: signoff sim missed a row or failed (above); the comparison follows"
	$(PYTHON) -m rx315.hr_check build/signoff/study_hr_check/spec

# review cases, each in a patched copy under build/review
review: review_rotated_path review_raised_r2 review_tripled_miller

$(REVIEWS): rtl packages
	tests/cases/review $(@:review_%=%)

review_tripled_miller: review_reference

clean:
	rm -rf build

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

.PHONY: layout layout-plot extracted

layout: build/layout/rx_lo.gds

# signoff/rx315.toml simulates Magic's extraction of the drawn generator with its
# parallel fingers merged, which runs the receiver benches about twice as fast
extracted: build/layout/rx_lo_merged.spice

build/layout/rx_lo_merged.spice: build/layout/rx_lo.gds layout/fingers.py
	@echo "extracting rx_lo with signoff extract and merging its parallel fingers, about 10 s"
	signoff extract signoff/rx_lo.toml rx_lo > build/extract.log 2>&1 || (tail -20 build/extract.log; exit 1)
	$(PYTHON) layout/fingers.py build/extracted/rx_lo.spice $@

build/layout/rx_lo.gds: layout/rx_lo.tcl spice/rx_lo.spice
	@echo "drawing rx_lo in Magic, about 5 s"
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rx_lo.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep -q "^layout written" build/layout.log || (tail -20 build/layout.log; exit 1)

layout-plot: doc/rx_lo_layout.png

doc/rx_lo_layout.png: build/layout/rx_lo.gds layout/plot.py
	$(PYTHON_KLAYOUT) layout/plot.py $< $@ --width 800
