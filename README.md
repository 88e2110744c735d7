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

RESULTS_TABLE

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
| `make sim` | builds the sequencer for co-simulation and runs the receiver at the typical corner, printing its figures |
| `make check` | runs the tests and `signoff run` on each configuration in signoff/ |

The project needs `signoff`, the sign-off command installed on the design machine, with ngspice 45 (XSPICE d_cosim with Icarus Verilog), Icarus Verilog, Python 3 with numpy and pytest, and the SKY130 PDK under `$PDK_ROOT`. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which `make check` prints. CI runs `.ci/run`, which installs the packages and calls `make check`.
