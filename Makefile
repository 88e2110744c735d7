PYTHON ?= python3
CORNER ?= tt
SIMFLAGS ?=
JOBS ?=
CORES := $(if $(JOBS),-j $(JOBS))
CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml signoff/study_%.toml,$(wildcard signoff/*.toml))
BENCHES := rx bandwidth phases testmode opamp_loop startup startup_hot desense hr hr_nominal model
REVIEWS := review_reference review_rotated_path review_raised_r2 review_tripled_miller

.PHONY: all rtl packages sim test check review stages hr_check sequencer sequencer_flow power results clean $(BENCHES) $(REVIEWS)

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
MINUTES_bandwidth := 6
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
	@echo "signoff run on $(CONFIGS): about 90 CPU minutes, 16 minutes on 8 cores"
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

# the sequencer in Icarus, and through the stock OpenROAD flow with the same
# testbench on the routed netlist
sequencer: packages
	@echo "sequencer: the self-checking testbench and the reset test of rx_seq in Icarus, a few seconds"
	signoff sim signoff/rx315.toml sequencer $(SIMFLAGS)

sequencer_flow: packages
	@echo "sequencer_flow: rx_seq through the OpenROAD flow on sky130hd, KLayout DRC, timing at the slow"
	@echo "and fast corners and the testbench on the routed netlist, about 3 CPU minutes on two threads"
	signoff sim signoff/rx315.toml sequencer_flow --out build/signoff/sequencer_flow $(SIMFLAGS)

# supply power by block at tt, outside CI
power: rtl packages extracted
	@echo "power: the rx deck at tt with each block's supply through its own ammeter, about 7 CPU minutes"
	signoff sim signoff/study_power.toml power --corner tt $(SIMFLAGS)

# the datasheet's results tables from a whole signoff run, for example
# make results RUN_NAME="CI run of 9ef2394" SIGNOFF_RUN=/path/to/clone/build/signoff
SIGNOFF_RUN ?= build/signoff

results: packages
	@test -n "$(RUN_NAME)" || (echo "results: name the run in $(SIGNOFF_RUN) with RUN_NAME"; exit 1)
	$(PYTHON) -m rx315.datasheet $(SIGNOFF_RUN) --label "$(RUN_NAME)"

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

# conversion gain and S11 from 305 to 335 MHz at tt and slow_hot, outside CI
SWEEP_RUN ?= build/signoff/study_sweep

sweep: rtl packages extracted
	@echo "sweep: 12 receiver runs, 6 tones at tt and slow_hot, about 6 CPU minutes each and 75 in all"
	signoff sim signoff/study_sweep.toml sweep $(CORES) --out $(SWEEP_RUN)

# the datasheet's curves in doc/curves, each drawn from a run's outputs and named
# after that run, for example make curves RUN_NAME="CI run of 9ef2394" SWEEP_NAME="sweep run on 0d8cc23"
RUN ?= build/signoff/rx315
RUN_NAME ?=
SWEEP_NAME ?=
CURVES := curve_hr_trials curve_edge_error curve_lo_waves

.PHONY: matplotlib sweep curves curve_sweep $(CURVES)

matplotlib:
	@$(PYTHON) -c "import matplotlib" 2> /dev/null || \
		(echo "installing matplotlib with pip"; $(PYTHON) -m pip install matplotlib)

curves: curve_sweep $(CURVES)

curve_sweep: packages matplotlib
	@test -n "$(SWEEP_NAME)" || (echo "curve_sweep: name the sweep's run with SWEEP_NAME"; exit 1)
	$(PYTHON) -m rx315.curves.sweep $(SWEEP_RUN) doc/curves/sweep.png --run "$(SWEEP_NAME)"

# the hr replay keeps numpy to one thread, as the model bench does
$(CURVES): packages matplotlib
	@test -n "$(RUN_NAME)" || (echo "$@: name the run in $(RUN) with RUN_NAME"; exit 1)
	env OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 \
		$(PYTHON) -m rx315.curves.$(@:curve_%=%) $(RUN) doc/curves/$(@:curve_%=%).png --run "$(RUN_NAME)"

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

# the routed sequencer of the last make sequencer_flow (or of a CI run, by SEQUENCER_GDS)
SEQUENCER_GDS ?= build/signoff/sequencer_flow/spec/sequencer_flow/tt/orfs/results/sky130hd/rx_seq/base/6_final.gds

.PHONY: sequencer-plot

sequencer-plot:
	@test -f $(SEQUENCER_GDS) || (echo "sequencer-plot: no $(SEQUENCER_GDS), run make sequencer_flow first"; exit 1)
	$(PYTHON_KLAYOUT) layout/plot.py $(SEQUENCER_GDS) doc/rx_seq_layout.png --width 600
