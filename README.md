# rx315

rx315 is a 315 MHz harmonic-reject receiver front end on SKY130 for an automotive keyless-entry and tire-pressure radio. It is an 8-path translational-feedback receiver. An inverter-based transconductor drives an 8-path passive mixer whose baseband side is held by capacitors and by four transimpedance amplifiers (TIAs). Each TIA output returns to the RF input through a res_high_po resistor and a second 8-path bank driven by the same phases, and this upconverted feedback sets the input match. A resistor-weighted combiner (12:17 unit weights) rebuilds I and Q from the four differential TIA outputs so that the third and fifth LO harmonics cancel, which lets the off-chip SAW go. The eight 12.5% phases come from a divide-by-four Johnson counter whose windows gate both clock polarities onto the LO lines through transmission gates, so every phase edge is an edge of one of two shared clock lines. A SystemVerilog sequencer freezes the generator on one path at a time for production test.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, operating conditions, clock input, test mode and tester timing, supply power by block (at tt: transconductor 3.75 mW, generator 13.34 mW, four TIAs 7.93 mW, two combiner amplifiers 3.96 mW, bias and reference 0.06 mW, 29.04 mW in all, make power on f90ea76), the results by source, the noise estimate by group and the main curves.

## Block diagram

```
              Cc       main bank rx_npath         4 x rx_amp (TIA)
 RFIN --+-- rx_lna --||--M--[S0..S7]--BB0..BB7--> BBj, BBj+4 --> OjP/OjN    R2 || C2 from each output
        |  Rb self-bias                                                     to the opposite input
        |   Cf          feedback bank rx_npath          RF || CF
        +--||--FB--[S0..S7]--F0..F7 <------------------------- OjP/OjN
                                      OjP/OjN --> rx_hrc --> 2 x rx_amp --> IOUTP/N, QOUTP/N
 CLKP/CLKN --> rx_lo (receiver and run/test mux, two aligned driver stages, Johnson counter, 8 windows, 8 transmission gates) --> LO0..LO7 --> route to both banks
 TSTROBE, TEST_EN, RST_N --> rx_seq --> TMODE, TCLK, LORST, PATH[2:0]
 IBIAS --> rx_bias --> transconductor and op-amp bias, VCM = 0.3 VDD
```

## Results

The tables are spec/table.md of the two `signoff run` commands of the CI run of commit 1e86bf1, made by .ci/run in a fresh clone with an empty HOME on 8 cores (16.1 minutes, 86.8 CPU minutes; verdict SIGNOFF OPEN for signoff/rx315.toml and SIGNOFF PASS for signoff/rx_lo.toml). In signoff/rx315.toml the phase generator rx_lo is simulated from the netlist extracted from its layout (capacitance only, with its parallel fingers merged), and every other block from its schematic, with the estimated LO route from the generator to the banks and the estimated wire loads of the other blocks. signoff labels these rows 'on the schematic' because some blocks in them are schematics, and every one of them holds the extracted generator. The last column says where each figure comes from. The HR rows are the model's 5th percentiles over 200 trials, the worse of I and Q, with each path's response taken from the nominal part's conduction waveforms and each trial drawing its sigmas from the spread of their fits to mismatch decks. The model rows compare the model of errors and noise with the whole receiver in transistors. The noise figure is an estimate from .noise of every block on the signal path, because ngspice has no periodic noise analysis. Above the source's own noise, the estimate at slow_hot, its worst corner, splits into 1.38 of noise factor from the transconductor, 0.38 from the TIAs, 1.91 from the combiner and 0.02 from the switches and feedback resistors (the datasheet gives every corner). The bandwidth row holds the drop of the baseband gain from 1.25 to 10 MHz off the LO, and a one-pole response with the worst drop, at slow_hot, is 11.6 MHz wide. The sequencer rows come from Icarus (RTL, and the routed netlist with the kit's cell models) and from the stock OpenROAD flow on sky130hd, which times its own slow and fast Liberty corners. The one binding row missed, gate_oxide, and every other open item are listed in signoff/pending. The datasheet splits the same figures by source and corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Whole receiver downconverts the 320 MHz tone, typical corner | at least 18 | 31.201 | dB | tt | 31.201 | 31.201 | met on the schematic | schematic with the extracted generator |
| Conversion gain, RFIN at 320 MHz to IOUT at 5 MHz, 400 ns transient | at least 18 | 30.356 | dB | slow_hot | 30.356 | 31.723 | met on the schematic | schematic with the extracted generator |
| S11 at 320 MHz | at most -8 | -10.501 | dB | fast_cold | -29.057 | -10.501 | met on the schematic | schematic with the extracted generator |
| Supply power, clock generation included | at most 30 | 29.037 | mW | tt | 29.037 | 29.037 | met on the schematic | schematic with the extracted generator |
| Translational loop damping: overshoot of the I/Q output envelope after the tone switches on | at most 15 | 0.10772 | % | slow_hot | 0.02321 | 0.10772 | met on the schematic | schematic with the extracted generator |
| Worst adjacent-phase edge error at the switch gates, extracted generator, mismatch | at most 8 | 6.4756 | ps | slow_cold sample 11 | 0.80852 | 6.4756 | met on the schematic | schematic with the extracted generator |
| HR3 at 945 MHz, 5th percentile of 200 model trials from fitted mismatch sigmas | at least 38 | 44.965 | dB | slow_cold sample 1 | 44.965 | 48.262 | met on the schematic | model, worse of I and Q, conduction waveforms of the nominal part, sigmas fitted to mismatch decks of the extracted generator, the combiner and a TIA |
| HR5 at 1575 MHz, 5th percentile of 200 model trials from fitted mismatch sigmas | at least 38 | 50.542 | dB | slow_cold sample 1 | 50.542 | 52.303 | met on the schematic | model, worse of I and Q, conduction waveforms of the nominal part, sigmas fitted to mismatch decks of the extracted generator, the combiner and a TIA |
| Test-mode path gains against running path gains, each normalised to its mean, worst path | at most 0.1 | 0.083917 | dB | tt sample 2 | 0.03559 | 0.083917 | met on the schematic | schematic with the extracted generator |
| Model conversion gain against the transistors, magnitude of the difference | at most 1 | 0.42324 | dB | fast_cold | 0.16551 | 0.42324 | met on the schematic | model from block decks, against the receiver with the extracted generator |
| TIA loop phase margin, receiver loads | at least 55 | 91.657 | deg | fast_cold | 91.657 | 97.383 | met on the schematic | schematic with the extracted generator |
| Combiner amplifier loop phase margin, output load | at least 55 | 101.62 | deg | slow_cold | 101.62 | 104.22 | met on the schematic | schematic with the extracted generator |
| Common-mode loop phase margin, worst of the TIA and combiner loads | at least 55 | 65.815 | deg | fast_cold | 65.815 | 72.651 | met on the schematic | schematic with the extracted generator |
| Time from the end of the supply ramp until bias, common-mode and self-biased nodes settle within 1% | at most 10 | 3.75 | us | slow_cold | 1.945 | 3.75 | met on the schematic | schematic with the extracted generator |
| Sequencer self-checking bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Sequencer outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Worst setup slack of the routed sequencer, slow corner, 5% derate | at least 0 | 9.377 | ns | tt | 9.377 | 9.377 | met | routed sequencer, ss_n40C_1v60, maximum RC |
| Worst hold slack of the routed sequencer, fast corner, 5% derate | at least 0 | 0.222 | ns | tt | 0.222 | 0.222 | met | routed sequencer, ff_n40C_1v95, minimum RC |
| Routing and DRC violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer, detailed router and KLayout DRC |
| Noise figure at 320 MHz, an estimate from .noise combined by the model | at most 7 | 6.7182 | dB | slow_hot | 3.6753 | 6.7182 | met on the schematic (stretch) | model from block decks, against the receiver with the extracted generator |
| Gain drop of the 320 MHz tone from a -20 dBm blocker at 335 MHz | at most 1 | 0.9774 | dB | slow_cold | 0.14553 | 0.9774 | met on the schematic (stretch) | schematic with the extracted generator |
| Sequencer self-checking bench on the routed netlist with the kit's cell models, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | routed netlist in Icarus |
| Drop of the baseband gain from 1.25 to 10 MHz off the LO, worse of I and Q, two tones over 1 us | at most 3 | 2.3503 | dB | slow_hot | 0.62527 | 2.3503 | met on the schematic | schematic with the extracted generator |
| Settling after every op-amp output starts at VDD, supply on | at most 10 | 4.13 | us | slow_cold | 2.395 | 4.13 | met on the schematic | schematic with the extracted generator |
| Window opening clear of its pulse's clock edges, both clock rates | at least 50 | 55.461 | ps | slow_cold fclk=1735700000.0 | 55.461 | 110.39 | met on the schematic | schematic with the extracted generator |
| Window closing clear of its pulse's clock edges, both clock rates | at least 50 | 55.583 | ps | slow_hot fclk=1735700000.0 | 55.583 | 123.72 | met on the schematic | schematic with the extracted generator |
| Systematic CLK to CLKB skew after the aligner | at least -0.5, at most 0.5 | 0.35524 | ps | slow_cold trel=4.75 | 0.35524 | 0.35524 | met on the schematic | schematic with the extracted generator |
| Edge error with CLKP at 51% duty and CLKN 3 ps late, nominal devices | at most 8 | 5.4277 | ps | slow_cold dutyp=0.51 skewn=3e-12 | 5.4277 | 5.4277 | met on the schematic | schematic with the extracted generator |
| Edge error after reset lets go at four instants over a clock period, nominal devices | at most 8 | 0.5437 | ps | slow_cold trel=4.0 | 0.5437 | 0.5437 | met on the schematic | schematic with the extracted generator |
| Share of the LO period in which no switch of a bank has its gate above the turn-on level, worst bank, nominal devices | at most 20 | 17.515 | % | slow_cold trel=4.75 | 17.515 | 17.515 | met on the schematic | schematic with the extracted generator |
| Largest voltage across a transmission-gate oxide of rx_lo, nominal devices, both clock rates | at most 1.98 | 2.0554 | V | fast_cold fclk=1260000000.0 | 1.662 | 2.0554 | missed on the schematic | schematic with the extracted generator |
| Test-mode dwells whose one high LO gate is not LO[PATH], two sessions without reset | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic | schematic with the extracted generator |
| Paths with no test-mode dwell over two sessions | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic | schematic with the extracted generator |
| HR3 of the nominal part, worse of I and Q, one generator, combiner and TIA, no mismatch | at least 50 | 64.246 | dB | tt | 64.246 | 64.246 | met on the schematic | model, nominal decks of the extracted generator, the combiner and a TIA, with the paths' conduction waveforms |
| HR5 of the nominal part, worse of I and Q, one generator, combiner and TIA, no mismatch | at least 50 | 66.247 | dB | tt | 66.247 | 66.247 | met on the schematic | model, nominal decks of the extracted generator, the combiner and a TIA, with the paths' conduction waveforms |

signoff/rx_lo.toml judges the drawn generator alone, extracted (capacitance only), with nominal devices. Its layout has no DRC error in KLayout or Magic and matches its schematic in LVS, and the planted fault that exchanges two LO port labels fails LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Worst adjacent-phase edge error of the drawn generator alone, nominal devices, into both banks through the route estimate | at most 8 | 0.54387 | ps | slow_cold | 0.23726 | 0.54387 | met | extracted generator |

![rx_lo layout](doc/rx_lo_layout.png)

The picture is made from the built GDS by `make layout-plot`.

## Files

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block (rx_bias, rx_lna, rx_npath, rx_opamp, rx_cmfb, rx_hrc, rx_lo), the op-amp pair rx_amp and the analog top rx315 with the LO route estimate |
| layout/ | rx_lo.tcl, the Magic script that draws rx_lo from the kit's device generators, fingers.py, which merges the parallel fingers of its extracted netlist, and plot.py, which makes doc/rx_lo_layout.png from the built GDS |
| rtl/ | rx_seq.sv, the test-mode sequencer |
| flow/ | rx_seq's design configuration, SDC and timing script for the stock OpenROAD flow on sky130hd |
| benches/ | ngspice decks, one a bench, the co-simulation hook of rx_seq, in benches/model the block decks of the model bench, and in benches/sequencer the Icarus testbenches of rx_seq |
| rx315/ | the model of errors and noise (model.py, harmonic response and trials; gain.py, gain and noise), the commands of the hr, model, power, sequencer and sequencer_flow benches, the measurements that the benches' post scripts run (Fourier fits, S11, envelope, edges, path gains, settling), the datasheet's curves (rx315/curves) and its results tables (datasheet.py) |
| tests/ | pytest tests of the measurements, the planted faults in tests/faults and the review cases in tests/cases |
| signoff/ | the sign-off configurations (rx315.toml for the receiver, rx_lo.toml for the drawn generator alone), the locked limits, the list of open items (signoff/pending) and the studies that run outside CI: study_stages.toml (`make stages`), study_hr_check.toml (`make hr_check`), study_sweep.toml (`make sweep`) and study_power.toml (`make power`) |
| doc/ | the datasheet, design notes, the design review, the layout picture (generated by `make layout-plot`) and the datasheet's curves in doc/curves (generated by `make curves`) |

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | builds the sequencer for co-simulation, draws and extracts the phase generator, installs numpy and pytest where they are missing, and runs the receiver at the typical corner, printing its figures (about 7 minutes on one core) |
| `make check` | the same set-up, then the tests and `signoff run` on each configuration in signoff/ (about 90 CPU minutes, 16 minutes on 8 cores in the CI run of 1e86bf1) |

Each target prints what it runs and about how long it takes before a long step starts. Each bench also has its own target, which runs it through `signoff sim` at one corner (tt unless CORNER is given) and prints its figures and rows. JOBS limits the cores that signoff uses, here and in `make check`, and SIMFLAGS passes further options to `signoff sim`.

| command | bench |
|---|---|
| `make rx` | whole receiver in run mode, 320 MHz tone |
| `make bandwidth` | whole receiver in run mode, two tones 1.25 and 10 MHz above the LO over 1 us, for the baseband bandwidth |
| `make phases CORNER=slow_cold` | phase generator into both switch banks |
| `make testmode` | running and held path gains in test mode |
| `make opamp_loop` | loop gains of the TIA, combiner and common-mode loops |
| `make startup`, `make startup_hot` | start-up from a supply ramp, and from every op-amp output at VDD |
| `make desense` | 320 MHz tone with a 335 MHz blocker |
| `make hr CORNER=slow_cold` | HR3 and HR5 on I and Q in both mismatch samples, from decks of separate generator, combiner and TIA instances, a mismatch-free instance of each and 200 model trials |
| `make hr_nominal` | HR3 and HR5 on I and Q of the nominal part, one instance of each block |
| `make model` | gain and noise model from block decks, against the whole receiver in run mode |
| `make sequencer` | the self-checking testbench and the reset test of rx_seq in Icarus |
| `make sequencer_flow` | rx_seq through the stock OpenROAD flow, its slacks and violations, and the testbench on the routed netlist |

`make hr_check` runs the transistor HR check outside CI (about 80 CPU minutes): the whole receiver with tones at f_LO, 3 f_LO and 5 f_LO (each 5 MHz above), the testmode bench and the model's front-end decks, at tt and in two mismatch samples at slow_cold (signoff/study_hr_check.toml), and the model's HR3 and HR5 on I and Q for the same samples from their own gate waveforms and signed path gains.

`make power` splits the supply power at tt by block (signoff/study_power.toml, about 7 CPU minutes), and `make sweep` runs the receiver with tones from 305 to 335 MHz at tt and slow_hot (signoff/study_sweep.toml, about 75 CPU minutes). Neither runs in CI, and the datasheet records both. `make curves RUN=... RUN_NAME=... SWEEP_NAME=...` redraws the datasheet's curves from a run's outputs, and `make results SIGNOFF_RUN=... RUN_NAME=...` rewrites its results tables from a whole signoff run, each naming the run.

`make layout` draws rx_lo into build/layout/rx_lo.gds, and `make layout-plot` remakes doc/rx_lo_layout.png from it. `make extracted` takes signoff's extraction of that layout (`signoff extract` on signoff/rx_lo.toml) and writes one instance for each set of parallel fingers into build/layout/rx_lo_merged.spice, which signoff/rx315.toml simulates; `make check` and every bench target make it first. signoff matches the merged netlist against the schematic before it simulates it, and signoff/rx_lo.toml simulates the extraction as Magic writes it. `make stages` runs the mismatch split of the generator by stage (30 samples at slow_cold).

For example, `make testmode JOBS=3 SIMFLAGS="--samples 0"` runs the nominal testmode bench alone on at most three cores.

`make review` runs the review cases of tests/cases. Each case is a patch that is applied to its own copy of the project under build/review, and its bench is run nominally at tt. The target prints each figure with the outcome that the case requires, and fails when a case does not behave as required. The cases take about half an hour of CPU time (`make -j 3 review` runs three at a time), so they are run by hand and not in CI.

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45 (XSPICE d_cosim with Icarus Verilog), Icarus Verilog, Magic, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout, GNU time, Python 3 with pip, patch, and the SKY130 PDK under `$PDK_ROOT`. `make layout-plot` also needs the klayout Python module (`$PYTHON_EXE`), and `make curves` installs matplotlib with pip. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which `make check` prints. CI runs `.ci/run`, which installs make, patch and GNU time and calls `make check`.
