# rx315

rx315 is a 315 MHz harmonic-reject receiver front end on SKY130 for an automotive keyless-entry and tire-pressure radio. It is an 8-path translational-feedback receiver. An inverter-based transconductor drives an 8-path passive mixer whose baseband side is held by capacitors and by four transimpedance amplifiers (TIAs). Each TIA output returns to the RF input through a res_high_po resistor and a second 8-path bank driven by the same phases, and this upconverted feedback sets the input match. A resistor-weighted combiner (12:17 unit weights) rebuilds I and Q from the four differential TIA outputs so that the third and fifth LO harmonics cancel, which lets the off-chip SAW go. The eight 12.5% phases come from a divide-by-four Johnson counter whose windows are ANDed with both clock polarities, so every phase edge is a clock edge. A SystemVerilog sequencer freezes the generator on one path at a time for production test.

## Block diagram

```
              Cc       main bank rx_npath         4 x rx_amp (TIA)
 RFIN --+-- rx_lna --||--M--[S0..S7]--BB0..BB7--> BBj, BBj+4 --> OjP/OjN    R2 || C2 from each output
        |  Rb self-bias                                                     to the opposite input
        |   Cf          feedback bank rx_npath          RF || CF
        +--||--FB--[S0..S7]--F0..F7 <------------------------- OjP/OjN
                                      OjP/OjN --> rx_hrc --> 2 x rx_amp --> IOUTP/N, QOUTP/N
 CLKP/CLKN --> rx_lo (buffers, aligner, run/test mux, Johnson counter, 8 ANDs, 8 drivers) --> LO0..LO7
 TSTROBE, TEST_EN, RST_N --> rx_seq --> TMODE, TCLK, LORST, PATH[2:0]
 IBIAS --> rx_bias --> transconductor and op-amp bias, VCM = 0.3 VDD
```

## Ports

| port | direction | description |
|---|---|---|
| RFIN | in | single-ended RF input, 50 ohm, self-biased, needs a DC block at the source |
| CLKP, CLKN | in | 1.26 GHz complementary clock (4 f_LO), rail to rail, 50% duty, 50 ps edges; static with CLKP low while the tester steps paths |
| IOUTP, IOUTN, QOUTP, QOUTN | out | differential baseband I and Q at VCM, for 20 kohm differential and 1 pF per pin |
| IBIAS | in | 20 uA reference current sunk by the block |
| TEST_EN, TSTROBE, RST_N | in | test mode enable, tester strobe (rising edge), active-low reset |
| PATH[2:0] | out | path held on in test mode |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

The table is spec/table.md of `signoff run signoff/rx315.toml` in a fresh clone of commit 7c73453 (the CI run of that commit, 8 cores, about 30 minutes, verdict SIGNOFF OPEN). Every figure comes from the schematic netlists with estimated wire loads, because no block is drawn yet, and none is extracted. Rows without a figure belong to parts that are not built yet, and every missed or unbuilt row is listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole receiver downconverts the 320 MHz tone, typical corner | at least 18 | 23.713 | dB | tt | 23.713 | 23.713 | met on the schematic |
| Conversion gain, RFIN at 320 MHz to IOUT at 5 MHz, 400 ns transient | at least 18 | 22.857 | dB | slow_hot | 22.857 | 24.286 | met on the schematic |
| S11 at 320 MHz | at most -8 | -10.618 | dB | slow_hot | -15.627 | -10.618 | met on the schematic |
| Supply power, clock generation included | at most 30 | 19.299 | mW | tt | 19.299 | 19.299 | met on the schematic |
| Translational loop damping: overshoot of the I/Q output envelope after the tone switches on | at most 15 | 3.7938 | % | slow_cold | 0.011962 | 3.7938 | met on the schematic |
| Worst adjacent-phase edge error at the switch gates, extracted generator, mismatch | at most 8 | 41.504 | ps | slow_cold sample 7 | 9.1044 | 41.504 | missed on the schematic |
| HR3 at 945 MHz, 5th percentile of 200 model trials from fitted mismatch sigmas | at least 38 |  | dB |  |  |  | not measured |
| HR5 at 1575 MHz, 5th percentile of 200 model trials from fitted mismatch sigmas | at least 38 |  | dB |  |  |  | not measured |
| Test-mode path gains against running path gains, each normalised to its mean, worst path | at most 0.1 | 0.27895 | dB | tt sample 2 | 0.095635 | 0.27895 | missed on the schematic |
| Model conversion gain against the transistors, magnitude of the difference | at most 1 |  | dB |  |  |  | not measured |
| TIA loop phase margin, receiver loads | at least 55 | 83.636 | deg | tt | 83.636 | 87.539 | met on the schematic |
| Combiner amplifier loop phase margin, output load | at least 55 | 109.35 | deg | fast_cold | 109.35 | 116.51 | met on the schematic |
| Common-mode loop phase margin, worst of the TIA and combiner loads | at least 55 | 68.016 | deg | fast_cold | 68.016 | 69.011 | met on the schematic |
| Time from the end of the supply ramp until bias, common-mode and self-biased nodes settle within 1% | at most 10 | 4.55 | us | slow_hot | 2.555 | 4.55 | met on the schematic |
| Sequencer self-checking bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| Noise figure at 320 MHz, an estimate from .noise combined by the model | at most 7 |  | dB |  |  |  | not measured (stretch) |
| Gain drop of the 320 MHz tone from a -20 dBm blocker at 335 MHz | at most 1 | 0.12893 | dB | tt | -0.65453 | 0.12893 | met on the schematic (stretch) |
| Settling after every op-amp output starts at VDD, supply on | at most 10 | 5.01 | us | slow_hot | 2.965 | 5.01 | met on the schematic |
| Window opening clear of its pulse's clock edges, both clock rates | at least 50 | 66.632 | ps | fast_cold fclk=1260000000.0 | 66.632 | 180.98 | met on the schematic |
| Window closing clear of its pulse's clock edges, both clock rates | at least 50 | 65.132 | ps | fast_cold fclk=1260000000.0 | 65.132 | 164.36 | met on the schematic |
| Systematic CLK to CLKB skew after the aligner | at least -0.5, at most 0.5 | -0.0002 | ps | slow_cold | -0.0002 | -0.0002 | met on the schematic |
| Test-mode dwells whose one high LO gate is not LO[PATH], two sessions without reset | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Paths with no test-mode dwell over two sessions | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |

## Files

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block (rx_bias, rx_lna, rx_npath, rx_opamp, rx_cmfb, rx_hrc, rx_lo), the op-amp pair rx_amp and the analog top rx315 |
| rtl/ | rx_seq.sv, the test-mode sequencer |
| benches/ | ngspice decks, one a bench, and the co-simulation hook of rx_seq |
| rx315/ | measurements that the benches' post scripts run (Fourier fits, S11, envelope, edges, path gains, settling) |
| tests/ | pytest tests of the measurements, and the planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items (signoff/pending) |
| doc/ | design notes and the design review |

## Use

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | builds the sequencer for co-simulation, installs numpy and pytest where they are missing, and runs the receiver at the typical corner, printing its figures |
| `make check` | the same set-up, then the tests and `signoff run` on each configuration in signoff/ |

Each bench also has its own target, which runs it through `signoff sim` at one corner (tt unless CORNER is given) and prints its figures and rows. JOBS limits the cores that signoff uses, here and in `make check`, and SIMFLAGS passes further options to `signoff sim`.

| command | bench |
|---|---|
| `make rx` | whole receiver in run mode, 320 MHz tone |
| `make phases CORNER=slow_cold` | phase generator into both switch banks |
| `make testmode` | running and held path gains in test mode |
| `make opamp_loop` | loop gains of the TIA, combiner and common-mode loops |
| `make startup`, `make startup_hot` | start-up from a supply ramp, and from every op-amp output at VDD |
| `make desense` | 320 MHz tone with a 335 MHz blocker |

For example, `make testmode JOBS=3 SIMFLAGS="--samples 0"` runs the nominal testmode bench alone on at most three cores.

`make review` runs the review cases of tests/cases. Each case is a patch that is applied to its own copy of the project under build/review, and its bench is run nominally at tt. The target prints each figure with the outcome that the case requires, and fails when a case does not behave as required. The cases take about half an hour of CPU time (`make -j 3 review` runs three at a time), so they are run by hand and not in CI.

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45 (XSPICE d_cosim with Icarus Verilog), Icarus Verilog, Python 3 with pip, patch, and the SKY130 PDK under `$PDK_ROOT`. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which `make check` prints. CI runs `.ci/run`, which installs make and patch and calls `make check`.
