rx315 datasheet
===============

rx315 is a 315 MHz harmonic-reject receiver front end on SKY130 for an automotive keyless-entry and tire-pressure radio. It is an 8-path translational-feedback receiver. An inverter-based transconductor drives an 8-path passive mixer whose baseband side is held by capacitors and by four transimpedance amplifiers (TIAs), and each TIA output returns to the RF input through a resistor and a second 8-path bank, which sets the input match. A resistor-weighted combiner with 12:17 unit weights rebuilds I and Q so that the LO's third and fifth harmonics (945 and 1575 MHz, on the GSM-900 downlink and GPS L1) cancel, which lets the off-chip SAW go. The eight 12.5% phases come from a divide-by-four Johnson counter clocked at 1.26 GHz. A SystemVerilog sequencer holds the generator on one path at a time for production test, and a Python model turns the tested path gains and the characterised phase edges into HR3 and HR5 of each part.

Every figure in this datasheet names the run that made it. Figures marked as model figures come from the model of errors and noise, fed by block simulations at the same corner. Transistor figures come from ngspice with the phase generator as its extracted layout (capacitance only) and every other block as its schematic with estimated wire loads. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

Block diagram
-------------

::

                Cc       main bank rx_npath         4 x rx_amp (TIA)
   RFIN --+-- rx_lna --||--M--[S0..S7]--BB0..BB7--> BBj, BBj+4 --> OjP/OjN    R2 || C2 from each output
          |  Rb self-bias                                                     to the opposite input
          |   Cf          feedback bank rx_npath          RF || CF
          +--||--FB--[S0..S7]--F0..F7 <------------------------- OjP/OjN
                                        OjP/OjN --> rx_hrc --> 2 x rx_amp --> IOUTP/N, QOUTP/N
   CLKP/CLKN --> rx_lo (receiver, run/test mux, aligned drivers, Johnson counter, 8 windows, 8 gates) --> LO0..LO7
   TSTROBE, TEST_EN, RST_N --> rx_seq --> TMODE, TCLK, LORST, PATH[2:0]
   IBIAS --> rx_bias --> transconductor and op-amp bias, VCM = 0.3 VDD

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - pin
     - direction
     - description
   * - RFIN
     - in
     - single-ended RF input, 50 ohm, self-biased near VDD/2, so the source must be AC coupled (the benches use 100 pF)
   * - CLKP, CLKN
     - in
     - complementary clock at 4 f_LO (1.26 GHz for 315 MHz), rail to rail
   * - IOUTP, IOUTN
     - out
     - differential baseband I, common mode VCM
   * - QOUTP, QOUTN
     - out
     - differential baseband Q, common mode VCM
   * - IBIAS
     - in
     - 20 uA reference current, sunk by the block
   * - TSTROBE
     - in
     - tester strobe, rising edge active, clock of rx_seq
   * - TEST_EN
     - in
     - test-mode enable, sampled on each strobe
   * - RST_N
     - in
     - asynchronous active-low reset of rx_seq and of the Johnson counter
   * - PATH[2:0]
     - out
     - index of the path held on in test mode
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

The test-mode signals between rx_seq and rx_lo (TMODE, TCLK and LORST) are internal.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - parameter
     - value
     - note
   * - supply VDD
     - 1.62 to 1.98 V
     -
   * - junction temperature
     - -40 to 125 C
     -
   * - LO frequency
     - 315 MHz
     - CLKP/CLKN at 1.26 GHz
   * - RF source
     - 50 ohm
     - AC coupled
   * - baseband load
     - 20 kohm differential, 1 pF a pin
     - the next stage
   * - reference current IBIAS
     - 20 uA
     -
   * - baseband bandwidth
     - 11.6 MHz at slow_hot, the worst corner (at least 10 MHz required)
     - one-pole fit to the drop from 1.25 to 10 MHz (bandwidth bench, CI run of 1e86bf1); R2 || C2 pole at 17.7 MHz at tt, 14.3 MHz at slow_cold and 13.1 MHz at slow_hot (model bench, same run)

The design is verified at four corners of process, supply and temperature:

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - VDD (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - typical
     - 1.80
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.62
     - -40
     - high
   * - slow_hot
     - ss
     - 1.62
     - 125
     - high
   * - fast_cold
     - ff
     - 1.98
     - -40
     - low

Mismatch runs use signoff's fixed seeds: 30 samples of the phase generator at slow_cold, 2 samples of the HR decks at slow_cold and slow_hot and 3 samples of the test-mode bench at tt.

Clock input
-----------

CLKP and CLKN each drive one half of a cross-coupled receiver, so the generator's two clock lines cross at one instant, and a duty error or skew at one pin is shared by the even and odd phases. A skew of both pins together moves both clock lines and leaves the spacing of the phases unchanged. The benches drive each pin from 50 ohm with 50 ps edges at 50% duty.

.. list-table:: Edge error at slow_cold, nominal devices (phases bench, extracted generator, CI runs of c0c5113 and f90ea76, which read alike)
   :header-rows: 1

   * - clock at the pins
     - edge error (ps)
   * - ideal, 50% duty, no skew
     - 0.54
   * - CLKP at 51% duty, CLKN 3 ps late
     - 5.43

The worst of the 30 mismatch samples at slow_cold adds at most 5.9 ps to an ideal clock (6.48 ps in sample 11), and the distorted clock adds 4.89 ps with nominal devices. The two were not run together. By their sum, with the distortion's share scaled linearly, the generator holds the 8 ps limit under mismatch for about 0.3% of duty error on one pin with 0.9 ps of pin skew, and for 1% with 3 ps only with nominal devices. A duty error of the differential clock itself (CLKN the exact complement of a CLKP at 51%) moved every odd phase against the even ones by 7.9 ps a percent with the earlier generator sizes, so by the same arithmetic (not simulated with the present sizes) the source must hold its differential duty within about 0.2%. The window timing holds its 50 ps margins from 1.26 GHz to 1.7357 GHz at the corners that set them (rows window_open_margin and window_close_margin below).

Supply power
------------

The supply current was split by block in a copy of the rx deck in which each block takes VDD through its own zero-volt source (rx315/power_bench.py, run by ``make power``). The blocks add up to the supply's own power within 0.1%, which the bench checks.

.. list-table:: Supply power by block at tt in run mode, 1.26 GHz clock, -40 dBm tone (make power on the netlists of commit f90ea76)
   :header-rows: 1

   * - block
     - power (mW)
   * - rx_lna, transconductor
     - 3.75
   * - rx_lo, phase generator and LO drivers into both banks
     - 13.34
   * - four TIAs (rx_amp)
     - 7.93
   * - two combiner amplifiers (rx_amp)
     - 3.96
   * - rx_bias
     - 0.02
   * - IBIAS reference, 20 uA
     - 0.04
   * - total
     - 29.04

The total is the 29.037 mW of row supply_power (limit 30 mW at tt). The four TIAs and the two combiner amplifiers are the same rx_amp, all six at 20 uA of bias, and their class-AB pull-ups draw 16 times the bias current a side at rest. The switch banks, the combiner's resistors and rx_seq draw no supply current in ngspice (rx_seq runs in Icarus and is idle in run mode). The generator's power by stage is given in the design notes (Power by stage).

Test mode
---------

rx_seq is clocked by TSTROBE and reset by RST_N. While RST_N is low the Johnson counter is held in state 0 with every LO line low, TMODE is 0 and PATH is 0. With TEST_EN low the generator runs from CLKP/CLKN and no strobe is needed. In test mode the generator's clock lines are switched to the static level TCLK and its complement, so each strobe that toggles TCLK advances the generator by half a clock period, which is one path.

.. list-table:: Test-mode sequence, outputs after each rising edge of TSTROBE
   :header-rows: 1

   * - strobe
     - TEST_EN
     - TMODE
     - LORST
     - TCLK
     - PATH
     - LO lines
   * - reset (RST_N low)
     - any
     - 0
     - 1
     - 1
     - 0
     - all low
   * - entry
     - 1
     - 1
     - 1
     - 1
     - 0
     - all low
   * - hold
     - 1
     - 1
     - 0
     - 1
     - 0
     - LO0 high
   * - step k (k = 1 to 7)
     - 1
     - 1
     - 0
     - 1 for even k
     - k
     - LOk high
   * - exit
     - 0
     - 0
     - 1
     - 1
     - 0
     - all low
   * - release
     - 0
     - 0
     - 0
     - 1
     - 0
     - running from CLKP/CLKN

Entry, the hold strobe and seven steps (nine strobes) hold paths 0 to 7 in turn. A further step wraps to path 0. Every way out of test mode (exit or reset) leaves TCLK high and PATH at 0, so a second session without reset starts on path 0 with the even gate selected. The tester stops CLKP/CLKN, with CLKP low, before the entry strobe.

.. list-table:: Tester timing of rx_seq, against the rising edge of TSTROBE at its pin (flow/rx_seq/constraint.sdc)
   :header-rows: 1

   * - parameter
     - value
   * - TSTROBE period
     - 100 ns or more
   * - TEST_EN setup before the strobe
     - 25 ns or more
   * - TEST_EN hold after the strobe
     - 25 ns or more
   * - RST_N release before the next strobe
     - 25 ns or more
   * - outputs valid after the strobe
     - 50 ns

The routed sequencer meets this timing with 9.4 ns of setup slack at the slow corner and 0.22 ns of hold slack at the fast corner, each with 5% derates (Results, Sequencer logic). In the testmode bench the strobes are 800 ns apart, so that the RF input's self-bias recovers from the entry strobe before each dwell's 5 MHz fit.

For each held path the tester applies a 5 MHz tone at RFIN and records the signed gains of I and Q. ``|I + jQ|`` equals the held path's differential TIA output, because the I and Q weights of each op-amp are the cosine and sine of its phase. With path k held, the idle input of its op-amp carries no signal current, so the reading is path k's own current times its own R2 || C2. Row test_path_gains holds these test-mode gains, each normalised to their mean, within 0.1 dB of the running gains.

The model takes the eight signed gain pairs and the generator's characterised edges at the switch turn-on level and prints HR3 and HR5 of that part on I and on Q:

::

   $ python3 -m rx315.model tests/cases/part_example.txt
   hr3_i_db = 61.96
   hr3_q_db = 59.35
   hr5_i_db = 63.18
   hr5_q_db = 61.20

The file holds one ``name = number`` line for each of gain_i_k, gain_q_k, rise_k_ps and fall_k_ps (k = 0 to 7), and optionally f_lo_hz. The edges are given against the ideal 12.5% pulse of path k, from k T/8 to (k + 1) T/8. A missing path, a wrong count, an unknown field or a value that is not a number is refused with a message that names the line. The example holds the gains of the nominal testmode run and the edges of the nominal phases run, both at tt and with the earlier generator sizes. Outside CI, the model with conduction waveforms is within 3 dB of the transistors on seven of twelve HR figures (design notes, Transistor HR check), so a part's predicted HR is an estimate with that spread.

Results
-------

The tables give the worst figure at each corner, over the mismatch samples and bench settings of each row, and where the worst case lies. The limits are the specification's. Rows marked stretch gate nothing. Every row that is missed or not measured is listed with its reason in signoff/pending.

.. results begin

.. generated by python3 -m rx315.datasheet from the CI run of 1e86bf1; make results rewrites it

Schematic with the extracted generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Transistor benches of signoff/rx315.toml. The phase generator is its extracted layout (capacitance only, parallel fingers merged) and every other block its schematic, with the estimated LO route and wire loads.

.. list-table::
   :header-rows: 1
   :widths: 34 9 5 8 8 8 8 10 10

   * - row
     - limit
     - unit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - worst case
     - status
   * - Whole receiver downconverts the 320 MHz tone, typical corner
     - ≥ 18
     - dB
     - 31.2
     -
     -
     -
     - tt
     - met on the schematic
   * - Conversion gain, RFIN at 320 MHz to IOUT at 5 MHz, 400 ns transient
     - ≥ 18
     - dB
     - 31.2
     - 31.72
     - 30.36
     - 31.05
     - slow_hot
     - met on the schematic
   * - S11 at 320 MHz
     - ≤ -8
     - dB
     - -15.4
     - -21.58
     - -29.06
     - -10.5
     - fast_cold
     - met on the schematic
   * - Supply power, clock generation included
     - ≤ 30
     - mW
     - 29.04
     -
     -
     -
     - tt
     - met on the schematic
   * - Translational loop damping: overshoot of the I/Q output envelope after the tone switches on
     - ≤ 15
     - %
     - 0.02321
     - 0.03828
     - 0.1077
     - 0.02335
     - slow_hot
     - met on the schematic
   * - Worst adjacent-phase edge error at the switch gates, extracted generator, mismatch
     - ≤ 8
     - ps
     -
     - 6.476
     -
     -
     - slow_cold sample 11
     - met on the schematic
   * - Test-mode path gains against running path gains, each normalised to its mean, worst path
     - ≤ 0.1
     - dB
     - 0.08392
     -
     -
     -
     - tt sample 2
     - met on the schematic
   * - TIA loop phase margin, receiver loads
     - ≥ 55
     - deg
     - 93.79
     - 96.88
     - 97.38
     - 91.66
     - fast_cold
     - met on the schematic
   * - Combiner amplifier loop phase margin, output load
     - ≥ 55
     - deg
     - 103.3
     - 101.6
     - 104.2
     - 102.6
     - slow_cold
     - met on the schematic
   * - Common-mode loop phase margin, worst of the TIA and combiner loads
     - ≥ 55
     - deg
     - 67.96
     - 69.29
     - 72.65
     - 65.82
     - fast_cold
     - met on the schematic
   * - Time from the end of the supply ramp until bias, common-mode and self-biased nodes settle within 1%
     - ≤ 10
     - us
     - 2.645
     - 3.75
     - 3.625
     - 1.945
     - slow_cold
     - met on the schematic
   * - Gain drop of the 320 MHz tone from a -20 dBm blocker at 335 MHz (stretch)
     - ≤ 1
     - dB
     - 0.1455
     - 0.9774
     -
     -
     - slow_cold
     - met on the schematic (stretch)
   * - Drop of the baseband gain from 1.25 to 10 MHz off the LO, worse of I and Q, two tones over 1 us
     - ≤ 3
     - dB
     - 1.298
     - 2.073
     - 2.35
     - 0.6253
     - slow_hot
     - met on the schematic
   * - Settling after every op-amp output starts at VDD, supply on
     - ≤ 10
     - us
     - 3.11
     - 4.13
     - 4.115
     - 2.395
     - slow_cold
     - met on the schematic
   * - Window opening clear of its pulse's clock edges, both clock rates
     - ≥ 50
     - ps
     -
     - 55.46
     - 62.85
     - 62.39
     - slow_cold fclk=1735700000.0
     - met on the schematic
   * - Window closing clear of its pulse's clock edges, both clock rates
     - ≥ 50
     - ps
     -
     - 58.08
     - 55.58
     - 94.26
     - slow_hot fclk=1735700000.0
     - met on the schematic
   * - Systematic CLK to CLKB skew after the aligner
     - ≥ -0.5, ≤ 0.5
     - ps
     -
     - 0.3552
     -
     -
     - slow_cold trel=4.75
     - met on the schematic
   * - Edge error with CLKP at 51% duty and CLKN 3 ps late, nominal devices
     - ≤ 8
     - ps
     -
     - 5.428
     -
     -
     - slow_cold dutyp=0.51 skewn=3e-12
     - met on the schematic
   * - Edge error after reset lets go at four instants over a clock period, nominal devices
     - ≤ 8
     - ps
     -
     - 0.5437
     -
     -
     - slow_cold trel=4.0
     - met on the schematic
   * - Share of the LO period in which no switch of a bank has its gate above the turn-on level, worst bank, nominal devices
     - ≤ 20
     - %
     -
     - 17.51
     -
     -
     - slow_cold trel=4.75
     - met on the schematic
   * - Largest voltage across a transmission-gate oxide of rx_lo, nominal devices, both clock rates
     - ≤ 1.98
     - V
     - 1.876
     - 1.746
     - 1.676
     - 2.055
     - fast_cold fclk=1260000000.0
     - missed on the schematic
   * - Test-mode dwells whose one high LO gate is not LO[PATH], two sessions without reset
     - ≤ 0
     -
     - 0
     -
     -
     -
     - tt sample 1
     - met on the schematic
   * - Paths with no test-mode dwell over two sessions
     - ≤ 0
     -
     - 0
     -
     -
     -
     - tt sample 1
     - met on the schematic

Extracted generator alone
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/rx_lo.toml, the drawn generator alone as Magic extracts it, nominal devices.

.. list-table::
   :header-rows: 1
   :widths: 34 9 5 8 8 8 8 10 10

   * - row
     - limit
     - unit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - worst case
     - status
   * - Worst adjacent-phase edge error of the drawn generator alone, nominal devices, into both banks through the route estimate
     - ≤ 8
     - ps
     - 0.3878
     - 0.5439
     -
     - 0.2373
     - slow_cold
     - met

Model
~~~~~

The model of errors and noise, fed by block decks at the same corner. The HR rows are 5th percentiles of 200 trials, the worse of I and Q. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 9 5 8 8 8 8 10 10

   * - row
     - limit
     - unit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - worst case
     - status
   * - HR3 at 945 MHz, 5th percentile of 200 model trials from fitted mismatch sigmas
     - ≥ 38
     - dB
     -
     - 44.96
     - 47.88
     -
     - slow_cold sample 1
     - met on the schematic
   * - HR5 at 1575 MHz, 5th percentile of 200 model trials from fitted mismatch sigmas
     - ≥ 38
     - dB
     -
     - 50.54
     - 51.52
     -
     - slow_cold sample 1
     - met on the schematic
   * - Model conversion gain against the transistors, magnitude of the difference
     - ≤ 1
     - dB
     - 0.3155
     - 0.2651
     - 0.1655
     - 0.4232
     - fast_cold
     - met on the schematic
   * - Noise figure at 320 MHz, an estimate from .noise combined by the model (stretch)
     - ≤ 7
     - dB
     - 4.874
     - 3.675
     - 6.718
     - 3.807
     - slow_hot
     - met on the schematic (stretch)
   * - HR3 of the nominal part, worse of I and Q, one generator, combiner and TIA, no mismatch
     - ≥ 50
     - dB
     - 64.25
     -
     -
     -
     - tt
     - met on the schematic
   * - HR5 of the nominal part, worse of I and Q, one generator, combiner and TIA, no mismatch
     - ≥ 50
     - dB
     - 66.25
     -
     -
     -
     - tt
     - met on the schematic

Sequencer logic
~~~~~~~~~~~~~~~

rx_seq in Icarus (the RTL, and the routed netlist with the kit's cell models), and through the stock OpenROAD flow on sky130hd, which times its own slow and fast Liberty corners. The rows are entered at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 9 5 8 8 8 8 10 10

   * - row
     - limit
     - unit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - worst case
     - status
   * - Sequencer self-checking bench, failed checks
     - ≤ 0
     -
     - 0
     -
     -
     -
     - tt
     - met
   * - Sequencer outputs unknown after reset in Icarus
     - ≤ 0
     -
     - 0
     -
     -
     -
     - tt
     - met
   * - Worst setup slack of the routed sequencer, slow corner, 5% derate
     - ≥ 0
     - ns
     - 9.377
     -
     -
     -
     - tt
     - met
   * - Worst hold slack of the routed sequencer, fast corner, 5% derate
     - ≥ 0
     - ns
     - 0.222
     -
     -
     -
     - tt
     - met
   * - Routing and DRC violations of the routed sequencer
     - ≤ 0
     -
     - 0
     -
     -
     -
     - tt
     - met
   * - Sequencer self-checking bench on the routed netlist with the kit's cell models, failed checks
     - ≤ 0
     -
     - 0
     -
     -
     -
     - tt
     - met

Every figure above is from the CI run of 1e86bf1.

.. results end

Noise figure estimate
---------------------

ngspice has no periodic noise analysis, so the noise figure is an estimate: the model refers the .noise output of each block on the signal path to the source through its own gains, on the I and on the Q output, and the stretch row takes the worse output (rx315/gain.py, noise_factor). The shares below are each group's part of the noise factor above 1, against the source's noise in the wanted sideband at a matched input. The TIA share is taken with the mixer's baseband source impedance on the TIA's inputs. The estimate leaves out the source's own noise folded from 7 and 9 f_LO, the blocks' noise at 3 and 5 f_LO, folding from 15 f_LO and above, and the generator's jitter.

.. list-table:: Noise figure estimate by group, model bench, CI run of 1e86bf1 (I and Q alike)
   :header-rows: 1

   * - group
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - transconductor, with its noise folded from 7 and 9 f_LO
     - 0.874
     - 0.576
     - 1.381
     - 0.611
   * - main switches
     - 0.009
     - 0.008
     - 0.022
     - 0.004
   * - TIAs (op-amps, R2)
     - 0.199
     - 0.121
     - 0.380
     - 0.128
   * - feedback resistors RF and switches
     - 0.001
     - 0.001
     - 0.001
     - 0.001
   * - combiner (weights and both amplifiers)
     - 0.989
     - 0.625
     - 1.913
     - 0.658
   * - noise figure estimate (dB)
     - 4.87
     - 3.68
     - 6.72
     - 3.81

Curves
------

Each curve is drawn by a script in rx315/curves from the outputs of the run named under it (``make curves``), and the layout pictures from the built GDS.

Conversion gain and input match against tone frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: curves/sweep.png
   :width: 800

The sweep runs the whole receiver with one tone from 305 to 335 MHz at tt and slow_hot (``make sweep``, signoff/study_sweep.toml, outside CI, on the netlists of commit 0d8cc23). 315 MHz itself is left out, because its baseband is DC. The specification's rows hold the tone at 320 MHz, 5 MHz from the LO. Across the band the gain follows the baseband response of those netlists, whose R2 || C2 pole lay at 14.2 MHz at tt and 10.6 MHz at slow_hot (model bench on commit 0d8cc23, scratch runs), and the input match is best near the LO because the translational loop sets it.

.. list-table:: Band sweep (make sweep, netlists of commit 0d8cc23)
   :header-rows: 1

   * - tone (MHz)
     - cg_db at tt
     - s11_db at tt
     - cg_db at slow_hot
     - s11_db at slow_hot
   * - 305
     - 24.12
     - -9.41
     - 22.08
     - -8.43
   * - 310
     - 25.79
     - -11.84
     - 24.68
     - -11.45
   * - 320
     - 25.81
     - -18.31
     - 24.65
     - -13.09
   * - 325
     - 24.14
     - -20.13
     - 22.03
     - -10.14
   * - 330
     - 21.98
     - -18.28
     - 19.00
     - -7.96
   * - 335
     - 19.70
     - -15.63
     - 16.05
     - -6.53

The 18 dB and -8 dB limits hold from 305 to 335 MHz at tt, and from 305 to 325 MHz at slow_hot. At slow_hot the gain falls to 16.05 dB at 335 MHz and S11 rises to -7.96 dB at 330 MHz and -6.53 dB at 335 MHz, so the receiver meets the specification's figures within about 10 MHz of the LO at every corner swept, and not at 20 MHz. The misses are recorded in signoff/pending (band_edges_slow_hot). The 320 MHz points equal the rx bench of the CI run of c0c5113. On the present netlists only the two highest tones at slow_hot were run (the same configuration, netlists of commit 1e86bf1, scratch runs). They read cg_db 26.27 and 23.75 dB and s11_db -10.70 and -7.63 dB at 330 and 335 MHz, so of the points rerun only S11 at 335 MHz is missed.

HR3 and HR5 of the model's trials
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: curves/hr_trials.png
   :width: 800

The 200 trials of the hr bench in slow_cold sample 1, the case that sets rows hr3 and hr5, on both outputs. The curve replays the bench from the logs of the CI run of 1e86bf1 and fails unless it reproduces every figure that the run printed.

Edge error under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: curves/edge_error.png
   :width: 800

The worst adjacent-phase edge error of each of the 30 mismatch samples at slow_cold (phases bench, CI run of 1e86bf1, row phase_edge_error).

LO waveforms
~~~~~~~~~~~~

.. image:: curves/lo_waves.png
   :width: 800

The eight switch gates of the main bank at slow_cold with nominal devices and the 1.26 GHz clock, with the switches' turn-on level (phases bench, CI run of 1e86bf1). A switch conducts while its gate is above the turn-on level, and row no_conduction holds the share of the LO period in which no gate is above it.

Layout
~~~~~~

.. image:: rx_lo_layout.png
   :width: 800

The phase generator rx_lo, drawn in Magic from the kit's device generators (``make layout-plot`` from the built GDS).

.. image:: rx_seq_layout.png
   :width: 600

The sequencer rx_seq, routed by the stock OpenROAD flow on sky130hd in an 80 x 80 um die (``make sequencer-plot`` from the GDS of the sequencer_flow bench in the CI run of c0c5113).

Open items
----------

Every item not met is listed in signoff/pending with its figure and reason, and CI prints the list. In short:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - item
     - state
   * - gate_oxide
     - 2.055 V across a transmission-gate oxide of rx_lo at fast_cold against 1.98 V. Three attempts are recorded in the design notes (Conducting pulse and gate oxide), and each fix cost window margin.
   * - band_edges_slow_hot
     - Outside the specification's rows: S11 at slow_hot reads -7.63 dB at 335 MHz, 20 MHz from the LO, on the present netlists (Curves). The whole sweep was not rerun after the noise work.
   * - even_odd_width
     - The random spread of the even and odd pulse widths (3.59 ps sigma) is above the plan's budget of 1.5 ps, and its source is not found.
   * - hr_check_model
     - Outside CI, the model with conduction waveforms is within 3 dB of the transistors on seven of twelve HR figures.
   * - testmode_slow_cold
     - Outside CI, the test-mode path gains at slow_cold miss the 0.1 dB that row test_path_gains holds at tt in one of two samples (0.139 dB).
   * - review_rotated_path, review_reset_order
     - Two review cases whose run does not show all that the case asks for.
   * - review_production_hr
     - The production command's HR figure holds none of the part's own timing errors, because test mode stops the clock, so it cannot yet screen a part on HR.
   * - review_transistor_parts
     - Transistor HR of twelve parts at the slow corners falls below the hr rows' model 5th percentile more often than one part in twenty, with one part at 38.0 dB of HR3 on Q.

