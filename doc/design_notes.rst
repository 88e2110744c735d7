Design notes
============

These notes keep each design failure met while the receiver was built, with its cause and fix, and the run times that the verification budget depends on. Figures quoted here name the bench and corner that made them.

Transconductor
--------------

rx_lna is a complementary inverter of pfet_01v8_lvt (270 um, l = 0.35 um) and nfet_01v8_lvt (240 um, l = 0.18 um), self-biased at its trip point by 50 kohm of res_high_po from the output to RFIN. A pfet_01v8 tail of 3600 um at l = 0.35 um mirrors the 50 uA of rx_bias at 16:600, and a 16 pF MIM cap holds the tail node near 30 ohm at 320 MHz. A DC deck of rx_lna with rx_bias (a scratch deck, not kept) gives the operating points below.

.. list-table:: rx_lna operating point, DC deck of rx_lna with rx_bias
   :header-rows: 1

   * - corner
     - tail V_DS (mV)
     - tail V_DSAT (mV)
     - tail current (mA)
     - G_m (mS)
     - G_m at 320 MHz (mS)
     - gate capacitance (pF)
     - supply rejection at 320 MHz (dB)
   * - tt
     - 476
     - 85
     - 1.66
     - 39.8
     - 37.9
     - 0.65
     - 37.8
   * - slow_cold
     - 135
     - 71
     - 1.37
     - 40.4
     - 38.4
     - 0.60
     - 32.6
   * - slow_hot
     - 345
     - 104
     - 1.69
     - 32.5
     - 31.4
     - 0.67
     - 36.3
   * - fast_cold
     - 645
     - 71
     - 1.66
     - 47.6
     - 44.3
     - 0.63
     - 36.8

The input capacitance at 320 MHz with the output shorted is 0.70 to 0.77 pF, above the gate capacitance because the larger bypass grounds the PMOS source.

The first rx_lna used pfet_01v8 and nfet_01v8 devices under a PMOS tail. At tt it drew 0.63 mA instead of 2.5 mA with the tail in triode (40 mV across it), because the sum of both gate-source voltages at the trip point nearly filled the supply. The core moved to pfet_01v8_lvt (300 um, l = 0.35 um) and nfet_01v8_lvt (100 um, l = 0.18 um), and the tail widened to 1200 um.

That second revision left the tail in triode at slow_cold, with 82 mV across it against a V_DSAT of 145 mV and 1.57 mA instead of 2.28 mA, because the core needed about 1.54 V at that current. The supply then reached the output through the tail's channel, and the supply rejection at 320 MHz fell from 30 dB at tt to 13 dB. The 3.2 pF bypass was 155 ohm at 320 MHz, which degenerated the PMOS, so G_m at 320 MHz was only 24 mS at slow_hot against 32 mS at DC. The NMOS was widened to lower the trip point and the PMOS narrowed to hold the gate capacitance. The tail was widened and shortened for a lower V_DSAT, with its ratio cut from 1:50 to 16:600, and the bypass grew to 16 pF. The rx bench (first-cut generator) then gave cg_db = 25.8, s11_db = -18.1 and power_mw = 18.2 at tt, and cg_db = 24.6 and s11_db = -12.8 at slow_hot.

The output resistance is 482 ohm at tt, below the 1 kohm of the plan. It costs conversion gain through the current division between r_o, Cc and the mixer and is left for a later revision.

The transconductor's noise share sets the floor of the noise estimate at slow_hot (Noise figure estimate). A .noise split of the model's lna deck at slow_hot (a scratch run) put 82.5% of the short-circuit output noise current in the NMOS at l = 0.18 um and 14.3% in the PMOS, with an excess noise factor near 1.8 for the pair as a whole. The current could not rise, because the receiver sits at the 30 mW limit, so both devices were widened at the same current, toward weak inversion, and the NMOS moved to l = 0.25 um. Scratch runs of the lna deck gave the noise power over G_m^2, against the earlier sizes at slow_hot, as 0.91 for the NMOS at l = 0.25 um and the same W/L, 0.93 at l = 0.35 um, 0.87 for both devices 1.5 times wider, and 0.80 for the NMOS twice as wide at l = 0.25 um with the PMOS 1.5 times wider, which was kept (NMOS 480 um, PMOS 405 um). G_m rises from 31.4 to 35.4 mS at slow_hot and from 37.9 to about 42 mS at tt. The input capacitance rises from 0.74 to 1.06 pF, and S11 at fast_cold, where G_m is highest, moves from -12.9 to -11.8 dB (rx at fast_cold, scratch run with the new baseband). Once the class-AB output stages had freed power (Baseband amplifiers), the tail's reference rose from 50 to 60 uA, for about 2.0 mA at tt and 1.7 mA at slow_cold, where the tail keeps 186 mV against 76 mV of V_DSAT (scratch runs of the lna deck). G_m is then 47 mS at tt and 39.9 mS at slow_hot, and S11 at fast_cold is -10.6 dB.

Input match and gain
--------------------

R2 is 3.7 kohm with C2 = 2.4 pF, and RF is about 4.0 kohm with CF sized for RF CF = R2 C2, so the input impedance is close to (RF/R2)/G_m after the current division at the transconductor's output. Both resistors were 2.5 times lower (1.5 kohm with 7.5 pF, 1.65 kohm with 6.8 pF) until the noise work put 2.5 times the gain ahead of the combiner (Noise figure estimate, Lower noise), and C2 and CF then lost a fifth of their area to widen the baseband (Baseband bandwidth). The match and the loop's damping hold with the ratio RF/R2 and with RF CF = R2 C2.

The first whole-receiver run (rx at tt, R2 = 1 kohm, RF = 2 kohm) gave cg_db = 19.7, s11_db = -8.6, overshoot_pct = 2.6 and power_mw = 19.3. The fitted input impedance was 85 - j38 ohm. The real part was high because the effective transconductance after the current division is well below the device G_m, so RF/R2 was lowered from 2 to 1.1. The gain was 6 dB below the first-order figure 0.487 G_m R2, so R2 was raised to 1.5 kohm with C2 lowered to 7.5 pF (pole still at 14 MHz) and CF resized to keep RF CF = R2 C2. The rx bench at tt then gave cg_db = 23.7, s11_db = -15.2, overshoot_pct = 0.08 and power_mw = 19.3.

The rx bench starts from an operating point in which the generator's latches may hold every LO gate low. M and FB then start near 0 V, and the charge step when the first path closes decays over about 250 ns. At slow_cold this read as an overshoot of 3.8% with the second transconductor and 8.9% with the third. With M and FB started at 0.3 VDD the same corner gave 0.20% and 0.22%, so the bench now starts both common nodes at the baseband level.

The third transconductor and the new generator raised the gain, and the blocker of the desense bench now takes 0.95 dB off the wanted tone at slow_cold (0.20 dB at tt) in the CI runs of commits e81494f and 5dbc5e1, against 0.13 dB before. The row is a stretch row with a 1 dB limit, so its headroom is small. With the drawn generator, extracted, the blocker takes 2.04 dB at slow_cold (0.22 dB at tt) in the CI run of e1a63c9, and the stretch row was missed. The drawn generator's third stage was two thirds of the schematic's, and its LO edges rose in 138 ps (20 to 80%) at slow_cold, so no switch conducted for 35% of each LO period. The generator with the stronger third stage (Phase generator, Conducting pulse and gate oxide) brings desense_db at slow_cold to 0.81 dB, and a scratch copy of the project with the earlier rx_lo.spice, run with the same bench, reads 2.04 dB (desense at slow_cold, nominal, one run each). The conduction gap was therefore the cause, and the stretch row is met again at slow_cold. The desense bench at tt was not rerun with the new generator.

Baseband bandwidth
------------------

The bandwidth bench drives RFIN with two -40 dBm tones, 1.25 and 10 MHz above the LO, and fits the I and Q outputs against RFIN over 200 ns to 1 us of a 1 us transient. Both tones and both baseband frequencies are multiples of 1.25 MHz, so each single-tone fit over that window is blind to the other tone. Row baseband_bandwidth holds the drop from 1.25 to 10 MHz, the worse of I and Q, to 3 dB, and the bench also prints the pole of the one-pole response that has the same drop (bandwidth_mhz).

No row measured the bandwidth before this bench, and the datasheet quoted the 14 MHz pole of R2 || C2 at tt. With C2 at 3.0 pF the bench read a drop of 3.234 dB at slow_hot, a one-pole bandwidth of 9.35 MHz, so the 10 MHz of the specification was missed there. At slow_hot res_high_po and cap_mim_m3_1 both sit at their high corners, which puts the R2 || C2 pole at 10.6 MHz, and the TIA and combiner loops narrow the receiver further. I and Q agreed within 0.004 dB at every corner.

C2 and CF were made smaller in area by the same factor, so that RF CF = R2 C2 still holds and the match and the loop's damping stay. A smaller C2 passes more of the desense blocker, 20 MHz from the LO, so each factor was also run on the desense bench at slow_cold, where that stretch row had 0.034 dB of margin.

.. list-table:: Area of C2 and CF as a share of the earlier sizes (bandwidth at slow_hot, desense at slow_cold, scratch runs, bottom-plate estimates left at 85 fF)
   :header-rows: 1

   * - area of C2 and CF
     - drop at slow_hot (dB)
     - one-pole bandwidth at slow_hot (MHz)
     - desense_db at slow_cold
   * - 1.0
     - 3.234
     - 9.35
     - 0.966 (CI run of f90ea76)
   * - 0.9
     - 2.794
     - 10.37
     - 0.970
   * - 0.85
     - 2.573
     - 10.96
     - 0.974
   * - 0.8
     - 2.350
     - 11.64
     - 0.977

The blocker's effect moved by 0.011 dB over the whole range, so the factor 0.8 was kept for 0.65 dB of margin at slow_hot: C2 is 34.52 um a side (2.40 pF at tt) and CF 32.83 um (2.18 pF). The bottom-plate estimate at each TIA output, which holds one plate of C2 and one of CF, fell from 85 to 68 fF with them.

The wider pole passes more of the blocker to the baseband. The desense deck at slow_cold, with the TIA and output nodes saved and read over the fit window of 400 to 600 ns (scratch runs), puts the TIA outputs down to 0.077 V with 1.64 V peak to peak across a TIA, against 0.129 V and 1.42 V on the netlists of abfe894. The I and Q outputs go down to 0.101 V with 1.55 V peak to peak on I, against 0.150 V and 1.34 V. desense_db moved only from 0.966 to 0.977 dB, but the TIA outputs now keep less headroom to ground under the blocker.

.. list-table:: Bandwidth bench before and after the change (scratch runs on the netlists of abfe894, CI run of 1e86bf1)
   :header-rows: 1

   * - corner
     - drop before (dB)
     - bandwidth before (MHz)
     - drop after (dB)
     - bandwidth after (MHz)
     - R2 || C2 pole after (MHz, model bench)
   * - tt
     - 1.904
     - 13.32
     - 1.298
     - 16.76
     - 17.65
   * - slow_cold
     - 2.857
     - 10.21
     - 2.073
     - 12.62
     - 14.28
   * - slow_hot
     - 3.234
     - 9.35
     - 2.350
     - 11.64
     - 13.11
   * - fast_cold
     - 1.004
     - 19.42
     - 0.625
     - 25.18
     - 23.95

Every other bench that holds C2 or CF (rx, testmode at tt in its 3 samples, desense, model, opamp_loop, hr, hr_nominal, startup and startup_hot, each at its row's corners) was rerun on the change with signoff sim, one corner a run, and every row held. The phases and stages decks hold the generator, its route and the two banks alone, so gate_oxide and even_odd_width cannot move. The listed misses that hold the baseband were rerun on the netlists of abfe894 and on the change (scratch runs of the study configurations):

.. list-table:: Listed misses before and after the change
   :header-rows: 1

   * - item
     - run
     - before
     - after
   * - testmode_slow_cold
     - testmode at slow_cold, samples 1 and 2 (study_hr_check.toml)
     - 0.060 and 0.141 dB
     - 0.059 and 0.139 dB
   * - band_edges_slow_hot
     - sweep at slow_hot, 330 and 335 MHz (study_sweep.toml)
     - cg_db 24.96 and 22.24 dB, s11_db -10.49 and -7.70 dB
     - cg_db 26.27 and 23.75 dB, s11_db -10.70 and -7.63 dB
   * - review_transistor_parts
     - tones at 320 and 950 MHz at slow_cold, seed 11, samples 1 and 2 (study_hr_check.toml)
     - HR3 on I 61.44 and 46.48 dB, on Q 52.66 and 59.69 dB
     - HR3 on I 61.57 and 46.48 dB, on Q 52.79 and 60.18 dB

S11 at 335 MHz and slow_hot is 0.07 dB worse, and every other figure is the same or better. The other ten parts of review case K4 were not rerun.

.. list-table:: Worst figure of each row that the change moved, CI runs of f90ea76 and 1e86bf1
   :header-rows: 1

   * - row
     - before
     - after
   * - function_typical (dB, tt)
     - 31.015
     - 31.201
   * - conversion_gain (dB, slow_hot)
     - 30.032
     - 30.356
   * - input_match (dB, fast_cold)
     - -10.583
     - -10.501
   * - loop_stability (%, slow_hot)
     - 0.307
     - 0.108
   * - hr3 (dB, slow_cold sample 1)
     - 45.006
     - 44.965
   * - hr5 (dB, slow_cold sample 1)
     - 50.586
     - 50.542
   * - test_path_gains (dB, tt sample 2)
     - 0.0858
     - 0.0839
   * - model_agreement (dB, fast_cold)
     - 0.418
     - 0.423
   * - tia_stability (deg, fast_cold)
     - 89.85
     - 91.66
   * - cm_loop_stability (deg, fast_cold)
     - 64.32
     - 65.82
   * - startup (us, slow_cold)
     - 3.755
     - 3.750
   * - startup_outputs_high (us, slow_cold)
     - 4.135
     - 4.130
   * - noise_figure, stretch (dB, slow_hot)
     - 6.865
     - 6.718
   * - desensitization, stretch (dB, slow_cold)
     - 0.966
     - 0.977

supply_power (29.037 mW), combiner_stability (101.6 deg) and every row of the generator and the sequencer read as before.

Co-simulation
-------------

Every whole-receiver bench runs rx_seq in Icarus through d_cosim, with one-threshold adc bridges on its inputs and dac bridges on its outputs, all with explicit 50 ps delays.

Icarus misses an active-low reset that is already low when the simulation starts, and every sequencer output then stays unknown (driven at VDD/2 by the bridge). Every bench therefore starts RST_N high and pulls it low within the first nanosecond.

An adc_bridge with a band between in_low and in_high reads a slow edge as 0, unknown, 1, and the sequencer was clocked twice on one strobe. The bridge now has one threshold at VDD/2.

A second transient analysis in one ngspice run leaves the Icarus outputs at 0, and reset does not restore them. The start-up check is therefore two benches, startup (supply ramp) and startup_hot (every op-amp output started at VDD).

The d_cosim instance doubled the number of transient time points of the receiver, whatever the bridge delays or the Verilog time precision, because ngspice lowers its truncation-error tolerance for code models. The whole-receiver benches set it back (see Run times). KLU is used in every transient deck, which saves about a quarter of the time.

Phase generator
---------------

Each pin drives a receiver gate (lo_receiver), followed by two inverters (lo_stage2 and lo_stage3). The CLKP chain ends on clkb and the CLKN chain on clk. Cross-coupled inverter pairs (lo_align1 to lo_align3) tie the two chains together after every stage, so clk and clkb cross at one instant and a duty error or skew at the pins is shared between the even and odd edges. The receiver gate is also the run/test mux. In run mode its test inputs are off and its series run devices are fully on, at twice the width of the clock devices, so the selection adds little delay and mismatch to the edge.

Each path has a pulse tile of a window gate (lo_window) and a transmission gate (lo_gate). The transmission gate connects LO k to clk (even k) or clkb (odd k) while window k is open, and a small nfet holds LO k low while it is shut. Both edges of every LO pulse are therefore edges of the shared clock lines, and only the on-resistance of the transmission gate is private to a path. The window opens and closes while its clock line is low, so neither window edge reaches a switch gate.

The Johnson counter of four latches is clocked from the receiver outputs through lo_latchclk, which also holds the latches shut in reset and lets them go two inverters after the latches' own reset devices (rstd). Its pass nfets are lvt devices. The windows are NAND3 gates of two latch outputs and the reset, with an inverter for the transmission gate's nfet. Reset therefore shuts every window and never touches the clock path, and the clock lines keep running during reset.

The LO lines leave the generator and reach both banks through the route estimate rx_lo_route in spice/rx315.spice. The generator is placed between the two banks, and each line runs 200 um of met2 (0.3 um wide) to each bank, which gives 83 ohm and 30 fF a branch. The estimate is equal on all eight lines and stands until the route is drawn.

The phases bench measures every edge at the gates of both banks, at half VDD and at the switch's turn-on level. The turn-on level is the gate voltage at which one switch finger with its source at VCM carries 0.1 uA W/L (1.30 V at tt, 1.32 V at slow_cold and 1.37 V at fast_cold), and edge_error_ps is the worse of the two levels.

.. list-table:: Phase generator at slow_cold, drawn generator extracted, with the route estimate, phases bench of signoff/rx315.toml (CI run of e1a63c9)
   :header-rows: 1

   * - figure
     - nominal
     - 30 mismatch samples
   * - edge_error_ps
     - 0.51
     - 0.98 to 4.67
   * - even_odd_skew_ps
     - 0.31
     - -0.88 to 0.99
   * - width_spread_ps (largest less smallest mean pulse width of the eight paths)
     - 0.47
     - 0.80 to 7.61
   * - open_margin_ps, close_margin_ps at 1.7357 GHz
     - 94.6, 58.3
     -
   * - lo_power_mw (1.26 GHz)
     - 9.95
     -

At fast_cold the window margins are 101.6 ps (opening) and 131.0 ps (closing) at 1.26 GHz and 99.4 and 129.5 ps at 1.7357 GHz, and the generator draws 16.1 mW at 1.26 GHz; at slow_hot and 1.7357 GHz they are 83.5 and 92.3 ps. With CLKP at 51% duty and CLKN 3 ps late (row clock_distortion) the nominal edge error is 5.16 ps at slow_cold. On the schematic of the earlier sizes the 30 samples had given 0.79 to 3.20 ps of edge error and the distorted clock 4.44 ps. A 2% duty error at CLKP alone gave 7.59 ps with the first, stronger aligner.

Drawn generator
~~~~~~~~~~~~~~~

layout/rx_lo.tcl draws rx_lo in Magic from the kit's device generators, with every device's width and finger count read from spice/rx_lo.spice, and make layout writes build/layout/rx_lo.gds. The generator is drawn as two rows of cells mirrored about a horizontal axis, with a routed channel between them, and every cell shares one row template. The VSS rail and its substrate tap lie on the channel side and the VDD rail and its n-well tap at the outer edge, so cells abut on their rails, and metal4 bands over the rails carry the supply to straps at both ends. The upper row holds the CLKP side and the lower row its mirrored twin for CLKN. Each side holds the mode gates, the receiver, the second and third stages and one half of each aligner, then the latch clock and two latches of the counter, and then four pulse tiles, with LO0 to LO3 above LO7 to LO4, so that the counter's outputs run only as far as the tiles. Dummy devices close both ends of the control cells and of the tiles. Cell pins leave the rows on metal3 risers towards the channel, where each net runs on its own metal4 lane, and nets shared by both rows cross the axis in spacer columns. clk and clkb run as 1.2 um metal4 lines, one pair in each half of the channel, and every tile tap crosses both lines of its half, so the two clocks carry equal loads. The block is 210.5 um by 69.5 um (201.8 um before the third stage was doubled). doc/rx_lo_layout.png is made from the built GDS by make layout-plot (layout/plot.py).

The kit's gencell names a device cell by a short hash of its parameters, and two sizes can share a name (a pfet of 3 um with 2 fingers and one of 4 um with 6 fingers), so the second was drawn over the first. The script makes one named cell for each size and fills it with the kit's own draw procedure, which gencell calls. The lvt pass gates of the latches are drawn by the kit's lvt generator, whose channel layer the script reads as well.

signoff/rx_lo.toml judges the drawn generator alone. DRC is clean in KLayout and Magic, LVS matches, and the planted fault that exchanges the LO2 and LO3 port labels fails LVS. Its row lo_edge_error (nominal edge error into both banks through the route estimate, 1.26 GHz) is met at tt, slow_cold and fast_cold on the extracted netlist. signoff/rx315.toml simulates the extracted generator in every bench, with its parallel fingers merged (Merged fingers below), and only the part of the LO route that the layout does not contain (rx_lo_route, to both banks) stays as an estimate.

.. list-table:: Drawn generator, extracted (capacitance only), phases bench, nominal devices (CI run of e1a63c9: edge error and power at 1.26 GHz from signoff/rx_lo.toml, margins from signoff/rx315.toml)
   :header-rows: 1

   * - corner
     - edge_error_ps
     - lo_power_mw
     - margins at 1.26 GHz (ps)
     - margins at 1.7357 GHz (ps)
   * - tt
     - 0.32
     - 13.0
     - 140.3, 180.7
     -
   * - slow_cold
     - 0.51
     - 10.0
     - 161.4, 110.9
     - 94.6, 58.3
   * - slow_hot
     -
     -
     - 144.4, 120.4
     - 83.5, 92.3
   * - fast_cold
     - 0.22
     - 16.1
     - 101.6, 131.0
     - 99.4, 129.5

The margins are opening, then closing.

Window timing of the drawn generator took three attempts.

The first drawing missed at slow_cold: edge error 29.1 ps with window margins of -21.9 and -13.4 ps at 1.26 GHz, and 13.1 mW at tt against 8.8 mW on the schematic. The wiring doubled the window delay: the s lines carried 46 to 68 fF of wire, g and h 23 to 28 fF and each clock line 143 fF, because the counter sat at the far end of the control cells. At slow_cold the nand of a window fell 310 to 355 ps after its clock line's edge and the transmission gate's nfet gate followed 50 to 90 ps later, so each window still overlapped the neighbouring pulse of its clock line. The window delay spreads by about 3 between fast_cold and slow_cold, and the extracted delays ran from 146 ps (fast_cold) to 432 ps (slow_cold).

The second attempt replaced the counter and its eight window gates by a ring of eight latches, one a path, whose outputs drive the transmission gates directly, with the latches clocked by the clock lines themselves. It was drawn, matched LVS and ran at 1.26 GHz at every corner, and in the receiver at tt it gave 25.26 dB, -19.1 dB of match and 28.7 mW; its phase_edge_error over the 30 samples at slow_cold was 1.05 to 4.39 ps. It was not kept, for three reasons. A latch that is transparent in reset fights the reset devices, since the clock lines run on in reset, and at 1.7357 GHz and slow_cold the pass gates won and the ring left reset with a wrong pattern. A variant that instead made each latch hand its successor that latch's own reset value, and retimed the release to the clock, still left reset with a wrong pattern at one of eight release instants spread over a clock period at tt and at two of eight at slow_cold. And in test mode the drawn ring gave test_path_gains of 0.079 to 0.136 dB over the three samples at tt, two above the limit. Its windows also missed at 1.7357 GHz at slow_cold and slow_hot, since each latch's data path had to settle within half a clock period.

The third attempt, the generator now drawn, keeps the counter and its windows and shortens the delay from the clock line's edge to each window edge. The latch clocks and latches moved from the far end of the control cells to the tiles; this shortened the s lines only a little (42 to 60 fF of wire against 46 to 68 fF), since each still runs along the tiles, and left g and h at 24 to 29 fF. The latch pass nfets became lvt devices, which carry most of a rising swing at slow_cold while the pfet pass gate still waits for h. The latch outputs (6/12 um), the latch clock pfets (16 um) and its inverter (8/12 um) and the window nand (6 um stack, 12 um pull-ups) were widened for the wire they now drive, and the third stage was cut to two thirds (32/64 um) for power. Every window margin is now met on the extracted generator at both clock rates, the generator draws 13.0 mW at tt (phases bench, 1.26 GHz), and the schematic alone, without its wiring, opens its windows early (48.1 ps of opening margin at fast_cold and 1.7357 GHz in a run of an intermediate sizing), which is why the receiver is judged on the extracted generator only.

An intermediate sizing also cut the second stage and both aligners to half. It met the margins at 1.26 GHz and drew 11.6 mW, but one of the 30 mismatch samples at slow_cold gave an edge error of 9.8 ps: the even pulses were 374 ps wide and the odd ones 357 ps, a duty error of clk that the smaller, slower stages let mismatch make. With the second stage and the aligners back at their sizes (16/32, 8/16 and 16/32 um) the same 30 samples give 0.98 to 4.67 ps.

The first mismatch run of this generator in the receiver configuration lost one of its 30 samples at slow_cold (sample 8): the counter left reset in its cycle of unused states, so only the even windows opened and phases found no odd edge. The latch clocks had started while the latches' reset devices were still letting go. The latch clocks now take their reset from two inverters after rst (rstd), so the counter leaves reset in state 0 whatever the clock is doing, and row reset_release runs the generator with reset let go at 4.0, 4.25, 4.5 and 4.75 clock periods at slow_cold. A scratch sweep of eight release instants over one clock period, at tt and at slow_cold, gave the same edges every time.

Merged fingers
~~~~~~~~~~~~~~

Magic extracts every finger of the drawn generator as a transistor of its own, 638 in all, where the schematic has multi-finger devices. Each receiver bench spent most of its time evaluating them. make extracted takes signoff's extraction of rx_lo (signoff extract on signoff/rx_lo.toml) and layout/fingers.py writes one instance for each set of fingers that share model, width, length and nets, with m = mult = N and the mean junction areas and perimeters of the set. That leaves 234 instances and every capacitor of the extraction. signoff/rx315.toml and the HR check simulate this netlist through their extracted key, and signoff matches it against the schematic in netgen before it simulates it. signoff/rx_lo.toml still simulates the extraction as Magic writes it.

m multiplies one finger's currents and charges, and mult divides the kit's threshold mismatch by sqrt(N), so the merged instance carries the spread of the mean of N independent fingers, as the drawn fingers do. With m alone each finger would take the whole draw. In a scratch deck of four parallel 4 um nfets at 0.9 V, 40 seeds gave a current sigma of 18.4 uA for four separate fingers, 18.8 uA for one instance with m = mult = 4 and 43.0 uA with m = 4 alone. Nets keep their names, so the benches probe the same nodes. The mismatch draws are new, because the instances are fewer, and the mismatch figures after the change are another set of samples of the same spread.

.. list-table:: Extraction as written and merged, signoff sim at one corner, nominal devices unless a sample is named
   :header-rows: 1

   * - bench and figure
     - as extracted
     - merged
   * - phases at tt, edge_error_ps (1.26 GHz)
     - 0.38778
     - 0.38777
   * - phases at tt, open and close margins at 1.7357 GHz (ps)
     - 68.364, 102.77
     - 68.363, 102.77
   * - phases at tt, edge_error_ps with CLKP at 51% and CLKN 3 ps late
     - 4.7294
     - 4.7294
   * - phases at tt, CPU minutes for its 7 runs
     - 6.1
     - 1.9
   * - rx at tt, cg_db, s11_db, power_mw
     - 25.806, -18.315, 29.629
     - 25.806, -18.312, 29.634
   * - testmode at tt, path_gain_error_db
     - 0.0165
     - 0.0164
   * - testmode at tt, CPU minutes
     - 21.6
     - 8.0
   * - hr_nominal at tt, hr3_db and hr5_db
     - 60.594, 63.742 (CI run of c22fed5)
     - 60.594, 63.742
   * - phases at slow_cold, phase_edge_error over 30 samples (ps)
     - 1.18 to 6.54 (CI run of c22fed5)
     - 0.81 to 6.48 (also in the CI run of 79b3ff6)
   * - testmode at tt, path_gain_error_db in 3 samples
     - 0.044 to 0.088 (CI run of c22fed5)
     - 0.054 to 0.077 (also in the CI run of 79b3ff6)

The as-extracted rx run at tt took 13.8 CPU minutes and the merged one 5.5 (the merged one alone on the machine, the other beside four more runs). The testmode run of the merged netlist at tt was made from the same deck with the merged rx_lo pasted into its netlist (a scratch run), and the rx figures of the merged netlist come from make sim in a fresh clone.

Power by stage
~~~~~~~~~~~~~~

The generator's supply current was split by stage in a scratch copy of the phases deck at tt (extracted generator, nominal devices, 1.26 GHz), with a zero-volt source in the supply lead of each group of pfets. The transmission gates draw no supply current of their own. The charge that they pass into the LO lines comes from the third stage, and it was measured with a zero-volt source in series with each LO port.

.. list-table:: Supply power of rx_lo by stage at tt, 1.26 GHz, phases deck with the extracted generator (scratch copy)
   :header-rows: 1

   * - stage
     - power (mW)
   * - receiver
     - 1.26
   * - aligners (all three pairs)
     - 1.61
   * - second stage
     - 2.56
   * - third stage
     - 4.26
   * - latch clocks
     - 1.08
   * - latches
     - 1.22
   * - windows
     - 1.05
   * - gates (LO lines and both banks, part of the third stage's figure)
     - 1.11
   * - total
     - 13.04

The clock lines take most of the third stage's power, and the second stage spends its own on the gates of the third stage and the third aligner. The op-amps are the other place where power could be found. Their currents at tt and their phase margins are given below (opamp_loop at tt for the currents, the CI run of 94fca18 for the worst corner).

.. list-table:: Op-amp currents against phase margin (opamp_loop)
   :header-rows: 1

   * - op-amp
     - count
     - current at tt, CM loop included (mA)
     - power at tt (mW)
     - phase margin at tt (deg)
     - worst phase margin, corner (deg)
     - room above 55 deg (deg)
   * - TIA
     - 4
     - 1.459
     - 10.50
     - 83.5
     - 83.5, tt
     - 28.5
   * - combiner
     - 2
     - 0.738
     - 2.66
     - 109.8
     - 109.3, fast_cold
     - 54.3

The common-mode loop has 67.1 deg at tt and 66.6 deg at fast_cold, 11.6 deg above the row, so a cut of op-amp current must keep it as well.

Conducting pulse and gate oxide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A switch of the banks conducts only while its gate is above the turn-on level, which lies at 82% of the supply at slow_cold (1.32 V of 1.62 V). The phases bench therefore also prints the figures below, from the same record as the edges.

.. list-table:: Conduction and oxide figures of the phases bench (rx315/edges.py)
   :header-rows: 1

   * - figure
     - meaning
   * - no_conduction_pct
     - share of the LO period in which no LO gate of a bank is above the turn-on level, worse bank
   * - width_on_ps
     - mean pulse width at the turn-on level, narrower bank
   * - even_odd_width_on_ps
     - mean width of the even pulses less that of the odd pulses at the turn-on level, the bank with the larger difference
   * - gate_stress_v
     - largest of abs(win - ck), abs(win - lo), abs(winb - ck) and abs(winb - lo) over the record and over the eight pass gates, where ck is the gate's clock line and lo its output
   * - window_excursion_v
     - farthest that any win or winb line goes beyond the rails

Row no_conduction holds the first at slow_cold (at most 20%), and row gate_oxide holds gate_stress_v within 1.98 V at every corner.

With the generator as first drawn, LO0 rose in 137 ps and fell in 55 ps (20 to 80%) at slow_cold, and no switch conducted for 35.39% of the period (width_on_ps 256.4, phases at slow_cold, nominal). The clock line itself rose in 69 ps and reached the turn-on level 71 ps after its own 20% point, and the LO line followed 70 ps later. The third stage's 64 um pfet was the limit, not the pass gate. A scratch copy of the phases deck with the extracted pass-gate pfets doubled read 35.7%, since the extra diffusion slowed the clock lines as much as the wider pfet helped. Each attempt below was first run in such scratch copies, with the device widths of the extracted netlist scaled, and the kept one was then drawn.

The first attempt strengthened the third stage's pull-up and weakened its pull-down, so that the falling clock line crosses its rising twin above half VDD and both lines spend longer above the turn-on level. A pfet of 96 um and an nfet of 16 um, with the third aligner's nfets and the pass-gate nfet halved, gave 22.3% at slow_cold for 0.3 mW less than before at slow_cold (9.67 mW), but the window closing margin fell to 29.5 ps at slow_cold and 1.7357 GHz. The earlier clock rise and the shorter low time of the clock lines leave the windows late at the slow corners. It was not kept.

The second attempt went further, with the second stage cut to three quarters and the nfets of the third stage and the third aligner at 12 and 6 um (scratch). It gave 17.0% at slow_cold, but at fast_cold the falling lines were so slow that adjacent pulses overlapped above the turn-on level for 0.9% of the period, and the window opening margin fell to 46.7 ps at 1.26 GHz. A stronger window path (latch clock pfets, latch outputs, window nand and inverter, in four scratch combinations) moved the windows but never cleared 50 ps on both sides at slow_cold and 1.7357 GHz. It was not kept.

The third attempt is the generator now drawn: the third stage at 16/128 um, the third aligner's nfets at 8 um, the pass-gate nfet at 6 um and the latch clock pfets at 20 um, which move the windows about 30 ps earlier at slow_cold and 1.7357 GHz (scratch) to follow the earlier clock rise. LO0 now rises in 115 ps and falls in 84 ps at slow_cold. The nfet of the pass gate carries only the bottom of the rise and the fall, and halving it takes diffusion off the clock lines and coupling off win. The figures are below (phases of signoff/rx315.toml, nominal devices, drawn generator extracted). The generator draws 13.26 mW at tt (phases, 1.26 GHz), 0.22 mW more than before, and the rx bench at tt reads power_mw = 29.63 against 30, with cg_db = 25.81 (25.35 in the CI run of 94fca18), s11_db = -18.3 and overshoot_pct = 0.10. With the new sizes, signoff run signoff/rx_lo.toml still ends SIGNOFF PASS. DRC is clean, LVS matches, the label-swap fault fails LVS, and lo_edge_error reads 0.24 to 0.54 ps.

.. list-table:: Drawn generator with the stronger third stage, phases bench, nominal devices
   :header-rows: 1

   * - corner
     - no_conduction_pct
     - width_on_ps
     - gate_stress_v
     - margins at 1.26 GHz (ps)
     - margins at 1.7357 GHz (ps)
     - lo_power_mw
   * - tt
     - 3.28
     - 383.8
     - 1.876
     - 88.8, 132.2
     - 68.4, 102.8
     - 13.26
   * - slow_cold
     - 17.51
     - 327.3
     - 1.746
     - 93.9, 117.6
     - 55.5, 58.1
     - 10.14
   * - slow_hot
     - 6.14
     -
     - 1.676
     - 110.4, 123.7
     - 62.9, 55.6
     -
   * - fast_cold
     - 1.59
     -
     - 2.055
     - 65.2, 96.2
     - 62.4, 94.3
     -

The margins are opening, then closing. At slow_cold the nominal edge error is 0.54 ps, even_odd_skew_ps 0.355 and even_odd_width_on_ps 0.33 ps; the distorted clock of row clock_distortion gives 5.43 ps and the four reset instants 0.54 ps. At fast_cold no switch is above the turn-on level for 1.59% of the period, and the pulses of adjacent paths never overlap there (a scratch check of the same record).

Over the 30 mismatch samples at slow_cold (phases, row phase_edge_error), the generator with the stronger third stage and a scratch copy of the project with the earlier sizes gave the figures below, each from one run of 30 samples.

.. list-table:: 30 mismatch samples at slow_cold, phases bench, drawn generator extracted
   :header-rows: 1

   * - figure
     - earlier sizes
     - stronger third stage
   * - edge_error_ps
     - 0.98 to 4.70
     - 1.18 to 6.54
   * - width_spread_ps
     - 0.84 to 7.63
     - 0.87 to 9.70
   * - no_conduction_pct
     - 33.6 to 36.2
     - 16.1 to 18.6
   * - even_odd_width_on_ps, mean and sigma
     - -0.04, 3.29
     - 0.16, 3.51
   * - even_odd_width_on_ps, range
     - -7.18 to 4.87
     - -6.23 to 8.44

The even/odd width difference at the turn-on level has a random sigma of about 3.3 ps with either generator, against the 1.5 ps of the plan, so the new sizes did not cause it, and the budget is not met. Sample 9 (8.44 ps) was rerun in scratch copies with single changes. With the third stage's and the third aligner's nfets back at 32 and 16 um it read 9.20 ps, with the second aligner doubled 9.38 ps and with the pass-gate nfet back at 12 um 8.36 ps. Only a second stage of 1.5 times the width moved it, to 7.43 ps, for 0.04 mW more at slow_cold. The source therefore seems to lie ahead of the third stage, and a cure needs a stage split of this figure (make stages) first.

At fast_cold the pass gates push their window lines beyond the rails. When a clock line falls, the channel of each open gate's 24 um pfet pulls its winb below ground (-0.14 V), and the nand holds winb low only through its three-device stack. Closed gates see the clock lines' own overshoot (2.011 V and -0.020 V at fast_cold), which the third stage's input couples through its gate-drain capacitance, so gate_stress_v reads 2.055 V (2.083 V as first drawn) and can't fall below about 2.02 V while the clock lines overshoot. Three holds were tried in scratch copies. A stack of 8 um devices held winb at -0.11 V, but the windows then opened 12 ps earlier, which left 50.6 ps of opening margin at fast_cold and 31.9 ps of closing margin at slow_cold and 1.7357 GHz. A 2 um keeper on winb, gated by win, fought the nand at closing and the closing margin went negative at slow_cold. Driving the pfet from its own inverter of win held winb at -0.05 V but let it rise to 2.06 V when the window shut, and the closing margin fell to 43.0 ps at slow_cold and 1.7357 GHz. None was kept, and the row is listed in signoff/pending.

Earlier structure
~~~~~~~~~~~~~~~~~

The first generator had eight stages between CLKP and each LO gate (mux, reset NOR, two inverters, the pulse NAND and three driver inverters), none shared by the CLK and CLKB chains and the last four private to one path, built from 0.42 to 1.28 um devices. Its 30 schematic samples at slow_cold gave edge_error_ps of 9.1 to 41.5 ps against 8 ps, even_odd_skew_ps up to 6.3 ps, and pulse widths of 414 to 455 ps. One device moved by 1 sigma of threshold moved an edge by 2 to 4 ps, and the sum over the devices was 5 to 6 ps sigma per edge. Upsizing the same structure would have needed about 30 times the gate area, so the structure was replaced. The split of the edge error by stage is given below for both structures.

.. list-table:: Delay sigma of each stage at slow_cold, 30 mismatch samples (stages bench, make stages; a scratch copy of the same deck for the first structure)
   :header-rows: 1

   * - structure
     - stage
     - shared by
     - sigma (ps)
   * - first
     - run/test mux (0.84 um)
     - every edge of one parity
     - 3.75
   * - first
     - reset NOR
     - every edge of one parity
     - 1.79
   * - first
     - inverter to the latch clock
     - every edge of one parity
     - 1.74
   * - first
     - inverter to the AND-gate clock
     - every edge of one parity
     - 0.72
   * - first
     - pulse NAND
     - one path
     - 0.96
   * - first
     - three driver inverters
     - one path
     - 1.87, 1.51, 0.96
   * - new
     - receiver, CLKP and CLKN side
     - every edge of one parity
     - 0.26, 0.49
   * - new
     - second stage, both sides
     - every edge of one parity
     - 0.76, 0.37
   * - new
     - third stage, both sides
     - every edge of one parity
     - 0.18, 0.31
   * - new
     - transmission gate and route, clock line to LO at the main bank
     - one path
     - 0.32 to 0.36

In the new structure the shared stages move the even edges against the odd ones only through the skew of the clkb pulse centre against the clk pulse centre, whose sigma is 0.13 ps, and through the high time of clk, whose sigma of 1.16 ps makes the even pulses wider or narrower than the odd ones (stages bench, the last run of make stages).

Even pulses came out 40 ps narrower than odd ones, because with TCLK low the two pull-ups of the run/test mux differed. Both test clocks are now gated low in run mode by equal gates (lo_and), which the new receiver keeps.

The window delay was 187 ps at tt, too long for 1.7357 GHz at slow_cold. The latches were clocked from the AND-gate clock through a local inverter and the window was a NOR with a slow stacked pull-up. The latches are now clocked from the receiver outputs, two stages ahead of the clock lines, and the window is a NAND.

Window timing of the new generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first windows closed 210 to 270 ps after their pulse at tt and 1.7357 GHz, because the NAND3 pulled up through one 1 um pfet and the latch outputs were 1 um inverters, and the next pulse of the same clock line leaked onto the LO line (0.8 V). The NAND3 pull-ups, the latch pass gates and output inverters and the latch clock gates were widened.

The latch clocks g and h were then made by separate gates from the two receiver outputs, so that the pass gates of a latch would open together. The counter divided by two at slow_cold and 1.7357 GHz, because h of one latch pair fell through its nfet stack while h of the other pair still rose through one pfet, and both pairs were transparent for about 100 ps. h is again an inverter of g, and g rises through a pfet stack and falls at once, so the pairs never open together.

The closing edge then lagged the opening edge by about 30 ps, because the NAND3 opens through its nfet stack and closes through one pfet. The stack was narrowed to 4 um and the pull-ups widened to 10 um, which balanced the margins at 80 ps (slow_cold, 1.7357 GHz) and 74 ps (fast_cold).

Test mode could not step with the first sizes of the new generator. The cross-coupled pair after the receiver (4 um and 8 um) held p1 and n1 against the receiver's test path of two 0.42 um nfets and two 0.84 um pfets in series, so the same LO stayed high in every dwell and testmode counted 14 dwells whose high gate was not LO[PATH]. The first aligner was cut to 1 um and 2 um and the test path widened to 1 um nfets and 4 um pfets. The minimum static-line inverters also released the reset about 2 ns late at slow_cold, and were widened to 1 um and 2 um. A scratch deck of rx_lo then held paths 0 to 7 in turn at tt, slow_cold and fast_cold. The weaker aligner raised the edge error of the distorted clock case from 3.84 to 4.44 ps at slow_cold.

Test mode
---------

rx_seq holds one path at a time with the clock pins static, and the testmode bench runs the receiver for 400 ns with the clock on, then two test sessions of nine strobes 800 ns apart, reading ``|I + jQ|`` for each dwell against the running gain across each path's own R2 || C2.

The first testmode run at tt (strobes 300 ns apart) gave path_gain_error_db = 0.20, with path 0 reading 2.6% high in both sessions and path 1 about 0.4% high, while the running gains agreed within 0.02%. Path 0 is the first dwell after the entry step holds every switch off. During that step the self-bias of RFIN behind the DC block is disturbed through Cf, and it recovers with about 0.26 us, which leaked into the 5 MHz fit of the next dwells. The strobes are now 800 ns apart, so each fit starts 600 ns after its strobe. The nominal testmode run at tt then gave path_gain_error_db = 0.013 with no mismatched or missing dwell. The three mismatch samples of the CI run then gave 0.096, 0.279 and 0.163 dB. The running gain of a path carries its own LO pulse width, which a held path cannot show, and the pulse widths spread by several percent under mismatch. A rough check against the mean gate voltage of each LO line over 200 to 400 ns (a proxy for pulse area at the 0.5 ns step of the record) correlated with the errors in sample 2 (0.77) but not in sample 3 (0.04), so the cause is not settled.

The noise work moved the row twice. At three times the first cut's TIA gain, the CI run of 4b82bbb read 0.033, 0.110 and 0.095 dB over the three samples, one over the limit, and the error paired up by TIA rather than by path. At 2.5 times, the CI run of f90ea76 reads 0.035, 0.086 and 0.077 dB (Noise figure estimate, Lower noise).

The new generator shares both edges of every pulse between the paths of one parity. The three mismatch samples of testmode at tt then gave path_gain_error_db = 0.055, 0.099 and 0.052 dB, so the row is met on the schematic, with little room in sample 2 (first generator 0.096, 0.279 and 0.163 dB). With the code-model tolerance at the default of 7 the same samples read 0.059, 0.111 and 0.063 dB, which is why testmode keeps the tolerance of 1 (see Run times). At a tolerance of 1 the running gain of one path of a first-generator sample still moved by 0.01 dB when reltol was tightened to 1e-4, so the figure is settled to about 0.01 dB, which is all the room that sample 2 leaves. With the drawn generator, extracted, the same three samples give 0.060, 0.041 and 0.072 dB (CI run of e1a63c9). An intermediate sizing of the drawn generator, with the second stage and the aligners at half size, had given 0.058, 0.111 and 0.100 dB.

Each held path was also read at the differential output of its own TIA, which bypasses the combiner, from the same records (a scratch script, not kept). The combiner weights account for at most 0.03 dB. The errors of paths k and k+4, which share one TIA, agree within 0.01 dB in every sample, while they carry their own R2 and their own pulse edges, so neither R2 nor the pulse widths is the main cause. The rest is common to one TIA. In sample 2 the differential output of TIA 0 at 5 MHz is 2.3% below the other three in the running record (31.80 mV against 32.54 to 32.59 mV), while in test mode the eight held paths read within 0.4% of each other at the TIA outputs. The test-mode readings are therefore sound, and the deficit is in the running gain of TIA 0. In test mode the TIA input nodes swing with 0.47 to 0.48 of the differential output through the common-mode path (1.7% in running mode), but that ratio varies by only 0.6% between the TIAs, which moves the held current through the 3.2 kohm of Cc at 5 MHz by about 0.1%, so it is not the cause. The running gain passes through the translational loop, whose feedback through RF, the feedback bank and Cf acts at 320 MHz in running mode and is blocked by Cf at 5 MHz in test mode. The parts of the loop that belong to one TIA (RF_k and RF_k+4, the feedback switches and hold caps, and the TIA's own offset) are where more margin for the row would come from.

The clocked part of the testmode record was cut from 400 ns to 300 ns to win CPU time, with the tone on from the start and the running gains fitted over 100 to 300 ns instead of 200 to 400 ns. With the earlier generator sizes, the three mismatch samples at tt then gave path_gain_error_db = 0.057, 0.044 and 0.079 dB (signoff sim of the testmode bench) against 0.060, 0.041 and 0.072 dB with the 400 ns record in the CI run of e1a63c9, and the record fell from about 55,800 to about 44,300 time points a sample. The rx bench keeps its 400 ns transient, which the specification names for the conversion gain. The model bench stops its own copy of the rx deck at 300 ns (Model, Record length and run time).

Review cases
~~~~~~~~~~~~

Three review cases check that the testmode and rx benches see the errors they are meant to see. Each is a patch in tests/cases that `make review` applies to its own copy of the project under build/review, and its bench is run nominally at tt. The figures come from runs with the first-cut generator and the benches as they are now.

.. list-table::
   :header-rows: 1

   * - case
     - change
     - bench and figure
     - required
     - reading
   * - raised_r2
     - R2 of path 0 raised 2% (l = 12.163 um)
     - testmode, path_gain_error_db
     - at most 0.1 dB
     - 0.020 dB
   * - rotated_path
     - PATH of rx_seq rotated by four, with R2 of path 0 raised 2%
     - testmode, path_gain_error_db
     - more than 0.2 dB
     - 0.109 dB
   * - tripled_miller
     - Miller capacitors of rx_opamp tripled in area
     - rx, overshoot_pct
     - above the unpatched 0.084%
     - 0.583%

The rotated case misses its margin. The 2% raise lifts the gain of path 0 by 1.2% and that of path 4, which shares TIA 0, by 0.2%, so the rotation adds only 0.085 dB to the nominal 0.013 dB. The same run reads path_mismatches = 16, so the row testmode_path_mismatches catches a rotated PATH directly.

Sequencer
---------

rx_seq has six registers (TMODE, hold, TCLK and PATH[2:0]), all on TSTROBE with the asynchronous reset RST_N, and LORST is hold or the reset itself. The sequencer bench runs two testbenches in Icarus on the RTL. The self-checking testbench drives 149 checks through the sequences that the receiver depends on, with a strobe period of 100 ns and each output checked 40 ns after the rising edge and again after the falling edge: reset and release, idle strobes, entry, hold and nine steps (one wrap), exit and release, a second session without reset, entry on the strobe after an exit with two wraps, TEST_EN dropped between strobes and before the hold strobe, reset asserted in a session, with the strobe high and during the hold, and released between strobes. Its reference is a small state machine of the plan's sequence, not the RTL's code. The reset test starts with every register and TEST_EN unknown, asserts RST_N 1 ns in and takes 21 samples with TEST_EN low, high and unknown and strobes during the reset. It counts each output bit that is ever unknown, and a synchronous reset gives 5 of 6.

The entry strobe's restore of TCLK and PATH (review T1) cannot be seen at the pins in the present RTL. Entry is taken only while TMODE is 0, and every way to clear TMODE (reset or the exit strobe) also sets TCLK to 1 and PATH to 0, which nothing changes until the next entry. Removing either assignment from the entry branch gave 0 failures in the bench, and a scratch comparison of the RTL against that change over 200,000 random strobes with random resets found no difference. The restore is kept, because it costs nothing and keeps each session's start independent of how the last one ended. The planted fault is therefore the exit strobe that clears hold where it should set it (tests/faults/seq_exit_no_lorst.patch), so LORST stays low as TMODE falls and the counter runs on without the reset that realigns it. It fails 10 checks, two at each of the five exits. Further one-line changes to the RTL, tried in scratch runs (not kept), all failed the bench, except the two entry assignments above.

Flow
~~~~

The sequencer_flow bench takes rx_seq through the stock OpenROAD flow on sky130hd (flow/rx_seq/config.mk), with CORNERS = slow fast and the Liberty views ss_n40C_1v60 and ff_n40C_1v95. Of the two ss views at 1.60 V the cold one is slower for this netlist (setup slack 9.39 ns against 9.58 ns hot with nominal parasitics), and ff_n40C_1v95 is the kit's view nearest the receiver's fast corner of 1.98 V at -40 C. The die is 80 x 80 um with a 60 x 60 um core, which holds two straps of each supply on met4 and met5. Hold is repaired to a margin of 100 ps. The SDC (flow/rx_seq/constraint.sdc) makes TSTROBE a 100 ns clock, because a tester gives 10 MHz easily and a test dwell lasts many strobes. TEST_EN changes only in the middle half of the period (input delays of 25 and 75 ns), and every output must be valid 50 ns after the strobe, so that the generator's clock mux and counter get the second half of the period. RST_N is asynchronous, with its hold and removal checks cut and a 10 ns bound from the pin to the registers, well inside the 25 ns that the tester keeps between a release and a strobe. The 5% derates are set in the SDC, so the flow repairs against the same derates that the bench times with.

The bench's own timing script (flow/rx_seq/timing.tcl) loads one corner per OpenROAD session on the final database, extracts its parasitics again with the kit's maximum RC rules at the slow corner and its minimum RC rules at the fast corner (the flow's own SPEF holds nominal RC) and reports the worst slack. Routing violations are the detailed router's last count and the markers of the flow's KLayout DRC of the final GDS, run on one thread. The platform's KLayout deck checks the metal layers, and the antenna check of the flow is not counted. The same self-checking testbench then runs on the routed netlist (6_final.v) with the kit's functional cell models, in which only the flip-flops carry a unit delay.

.. list-table:: sequencer_flow figures (CI run of c0c5113, and the same in signoff sim of the bench before it)
   :header-rows: 1

   * - figure
     - value
   * - setup_slack_ns (slow, maximum RC)
     - 9.377
   * - hold_slack_ns (fast, minimum RC)
     - 0.222
   * - route_violations (router and KLayout DRC)
     - 0
   * - gate_failures (149 checks)
     - 0

The worst setup path is the 10 ns bound on the reset, and the worst clocked setup path (TEST_EN to PATH[0]) has 23.6 ns. The worst hold path is the PATH counter, register to register. With the flow's nominal SPEF the slacks were 9.386 and 0.226 ns, and the flow's own final report gives 9.39 and 0.22 ns. The bench takes about 3 CPU minutes (the flow 161 s on two threads, the DRC 13 s, each timing session 2 s). A copy of the routed netlist with one XOR cell exchanged for an XNOR failed 85 checks of the gate-level run (a scratch check, not kept).

Baseband amplifiers
-------------------

Each TIA and combiner amplifier is rx_opamp (an lvt PMOS input pair of 256 um at l = 0.5 um, an lvt NMOS second stage and a Miller capacitor with its zero resistor) with rx_cmfb, which senses the outputs through res_high_po and injects into the first-stage output nodes through lvt NMOS loads, each with a 600 ohm source resistor. The phase margins of the present amplifiers and loads are given under Noise figure estimate.

The common-mode loop's first-stage loads (40 um at l = 0.5 um, without degeneration) made 73% of the TIA's output noise power at slow_hot and 75% at tt, two thirds of it flicker noise at 5 MHz, and 55% of the combiner's at slow_hot (.noise splits of the model's tia and combiner decks, scratch runs). A 600 ohm res_high_po under each load's source divides its noise current by about 2.4 and takes its flicker share from 68% to 1%. The diodes that set the loads' gates sit on five of the same resistors in series, so the 1 to 5 ratio of load to diode holds at every corner, and both moved to lvt, which keeps the gates near 0.78 V at slow_hot despite the 0.11 V drop. The input pair doubled to 256 um, which gives about 20% more gm at the same current once the loads are quiet (384 and 512 um gave 4 to 6% more). Two output-stage fingers fewer (48 instead of 50) pay for the tail's extra channel-length current under the wider pair. At slow_hot the TIA deck's output noise fell from 20.8 to 11.4 nV/sqrt(Hz) with the first cut's feedback network, and the combiner deck's from 73.9 to 53.1 nV/sqrt(Hz) with its first weights (scratch runs). The op-amp draws 1.421 mA at tt instead of 1.459 mA at the TIA's bias.

The output stage was class A, so it could source no more than its quiescent current. With three times the TIA gain and the combiner's 200 ohm units, the desense blocker asks the combiner amplifiers for about 430 uA a side at slow_cold, and at their 10 uA bias (240 uA a side) they clipped: desense_db read 2.95 dB at slow_cold (scratch run). The TIAs at 15 uA of bias (375 uA a side) read 1.18 dB the same way. Each pull-up's gate is now coupled to its own side's first-stage node through 2.1 pF and held at the IBIAS diode's voltage through 200 kohm, so above about 300 kHz the pull-up follows the first stage and sources the peaks, while its DC current, the common-mode loop and start-up are unchanged. With the coupling, the same combiner at 10 uA read 0.890 dB, and the pull-ups could fall from 48 to 32 fingers (16 times the bias current a side) at 0.901 dB, which took 2.88 mW off the receiver at tt (26.48 against 29.36 mW, scratch runs). A separate check of one combiner at slow_cold over 6 us (scratch deck) showed the pull-up gates' mean within 2 mV of the IBIAS diode from 0.2 to 6 us, so the coupling does not drift on a long blocker, and a 5 MHz tone compressed by 0.05 dB against 4.26 dB in class A.

The lvt input pair at l = 0.35 um had an intrinsic gain near 7, which gave a TIA loop gain of 13. The pair moved to l = 0.5 um and 128 um.

At slow_hot the first-stage output nodes sat at 0.82 V and left the pair at the edge of triode. The output stage moved to lvt NMOS at twice the width, which brought those nodes to about 0.68 V.

The diode node of the CM loop made a pole near 130 MHz and the CM phase margin was 60 deg. The error-amplifier tail was doubled to 80 uA with a 1:5 mirror, for about 68 deg.

The first loop crossed over at 45 MHz. The Miller capacitor was cut from 2 pF to 1 pF, for 124 MHz at 81 deg.

A systematic output CM offset of 25 mV came from the load-to-diode ratio of the CM loop. A first trim had the wrong sign and doubled it, and 20 fingers brought it to about 2 mV at tt.

At slow_cold the error-amplifier tail of rx_cmfb had 155 mV across it against a V_DSAT of 159 mV and carried 64 of its 80 uA, because the lvt pair at l = 1 um needed 0.98 V of V_SG. The TIA output common mode then sat 18 mV below VCM in the opamp_loop bench, against 2 mV at tt. The pair moved to l = 0.5 um, which lowers V_SG to 0.86 V and leaves the tail 268 mV against 159 mV at 69 uA. The output common mode now lies between 0.6 and 9.4 mV above VCM at the four corners, and the opamp_loop bench gives a common-mode phase margin of 66.6 to 69.3 deg, with the common-mode loop still crossing over below the TIA loop.

Harmonic rejection
------------------

The harmonic response of the model (rx315/model.py) takes each path's response to a tone at n f_LO + f_IF and the signed I and Q gains of the eight paths. HR_n on an output is 20 log10 of abs(sum g_k R_k,1) over abs(sum g_k R_k,n), where g_k is path k's gain on that output. For a hard conduction pulse between the edges t_r,k and t_f,k the response is the n-th Fourier coefficient c_k,n = (exp(-j n w_LO t_r,k) - exp(-j n w_LO t_f,k)) / (j 2 pi n). Pulse widths, the even/odd centre and width terms, per-path edges and gain errors all enter through the two sums. With ideal 12.5% pulses the 12:17 weights alone leave 63.1 dB of HR3 and 67.6 dB of HR5, and alternating centres of +-1 ps and +-2 ps give 46.3 and 40.4 dB (tests/test_model.py).

A hard pulse between the edges at the turn-on level counts a 0.3 ps shift of one edge as a shift of the whole pulse, while the real conductance ramps through it, so it read the small systematic even/odd offsets at tt as several dB of HR5 (Transistor HR check). The hr benches therefore take R_k,n from the nominal part's conduction waveforms, through the mixer circuit of the gain model (Model): each switch's conductance over one LO period at the gate voltage of its record, r_o || C_X at X, Cc and C_M, solved over the LO harmonics with a unit current into X at n f_LO + f_IF. For hard pulses through a stiff source this equals the pulse model, and through r_o || C_X of tt without C_M each harmonic carries the division of its own frequency (0.857, 0.850 and 0.834 at f_LO, 3 f_LO and 5 f_LO). The bench prints the factor of each harmonic as pulse_scale_n, and the nominal part's waveforms at tt give 0.858, 0.836 and 0.791 (hr_nominal, signoff sim at tt after the CI run of 9ef2394), so the real conduction attenuates the fifth harmonic by a further 0.5 dB. A trial's random edge shifts are added to R_k,n as the change of hard pulses' coefficients, scaled by the least-squares factor of each harmonic between the responses and the pulses at the nominal edges. The production command (Production test in the README) still takes hard pulses at the tester's characterised edges.

The hr bench (rx315/hr_bench.py) fits the model's spread in each mismatch sample from three decks of separate instances, each with its own mismatch draw, and takes the nominal part from one mismatch-free instance of each deck at the same corner in the same run (the sample's header with its mismatch switch off).

.. list-table:: Decks of the hr bench
   :header-rows: 1

   * - deck
     - instances
     - what it gives
   * - generator
     - 12 extracted rx_lo, each with its own clock feed, route estimate and both banks, in two decks of six, and one mismatch-free instance
     - the nominal edges at the turn-on level and gate waveforms, each edge's random sigma about the instances' mean after each instance's common delay and its even/odd terms are taken out, and the even/odd centre and width terms with their sigmas
   * - combiner
     - 20 rx_hrc, all four summing nodes held at VCM, and one mismatch-free instance
     - the I and Q weights of each TIA and their relative sigmas
   * - amplifier
     - 12 TIAs with their R2 || C2 pairs, hold caps and RF || CF, four to each rx_bias
     - the 5 MHz transimpedance of each input and the relative sigma of each path's gain
   * - turn-on
     - one switch finger
     - the turn-on level, as the phases bench defines it
   * - front end
     - lna.sp, switch.sp and passives.sp of benches/model, mismatch-free
     - r_o, C_X, Cc, C_M and the switch's conductance against its gate voltage

The generators start from .ic on the latch nodes in the counter's state 0 with reset held, and one LO period is analysed after the first, which repeats the next within 0.01 ps. Each instance takes about 0.5 GB at its operating point, so twelve in one deck would take about 6.3 GB and four samples side by side more than the machine's memory. The instances therefore run in two decks of six, and the second deck takes a seed derived from the sample's before the header's own, because a second run of the same seed repeats the first deck's draws. The bench draws 200 trials around the nominal part from the sample's seed. A trial draws one set of edges and path gains, which I and Q share, and each output's own combiner weights. The sigmas come from 12, 20 and 12 instances, so a trial first draws each of them from its fit's spread, sigma sqrt(nu / chi2_nu), with nu = 8.9 for the per-edge sigmas (11 degrees less the three terms taken out of each instance), 11 for the even/odd terms, 19 for the weights and 9 for the path gains (12 TIAs on three bias blocks). The rows hr3 and hr5 take the worse 5th percentile of I and Q, and the bench prints each output's percentile, the plain percentile of the same trials with the sigmas taken as exact, and every fitted figure. On 60 synthetic parts of known sigmas (true 5th percentile of HR3 42.0 dB, a scratch run of the bench's own fit and draw) the printed figure read above the true one in 8% of fits and the plain percentile in 23%, with the printed figure's median 1.7 dB below the true one. A fitted sigma below a small floor fails the command, because a zero sigma would give a perfect part. The hr_nominal bench runs one instance of each deck at tt and prints HR3 and HR5 of the nominal part on both outputs, and the planted fault that makes the D1 weight of I 12:16 (tests/faults/hrc_weight_16.patch) fails its row hr3_nominal.

The two tables below were made before the bench judged Q, took its nominal part from a mismatch-free instance and carried the fits' spread, with hard pulses at the instances' mean edges, so they read HR on I with the sigmas taken as exact.

.. list-table:: hr bench with the stronger third stage, signoff sim of signoff/rx315.toml at slow_cold and slow_hot, two samples each
   :header-rows: 1

   * - figure
     - slow_cold 1
     - slow_cold 2
     - slow_hot 1
     - slow_hot 2
   * - hr3_p5_db (row hr3, at least 38)
     - 41.32
     - 39.88
     - 45.34
     - 44.42
   * - hr5_p5_db (row hr5, at least 38)
     - 46.74
     - 48.16
     - 48.48
     - 49.07
   * - width_sigma_ps
     - 4.30
     - 4.48
     - 1.97
     - 2.71
   * - centre_sigma_ps
     - 0.45
     - 0.25
     - 0.35
     - 0.32
   * - width_on_ps
     - 333.62
     - 333.35
     - 377.76
     - 377.61

The even/odd width term is the largest part of the residue. Its sigma over the twelve instances is 4.3 to 4.5 ps at slow_cold, against the plan's budget of 1.5 ps, and it enters through the narrower conducting pulse. With the earlier generator sizes (pulses 262 ps wide at the turn-on level instead of 333 ps) the same bench read 37.05 and 39.56 dB of HR3 at slow_cold with the generators in one deck, and 38.08 and 40.00 dB with them in two decks, so the row stood on the draw. The wider pulse of the stronger third stage takes each picosecond of width error at less cost, and every sample now meets the row. The source of the width term lies ahead of the third stage and is listed in signoff/pending (even_odd_width).

A sample took about 4 CPU minutes (16.1 for the four samples in the run above), and about 2.5 with the generator's fingers merged (9.9 for four in the CI run of 79b3ff6).

The merged netlist draws its mismatch anew, and the same bench then read the figures below (CI run of 79b3ff6). The even/odd width sigma fitted to the twelve instances fell from 4.3 and 4.5 ps to 2.8 ps at slow_cold, while the phases bench gives 3.59 ps over its 30 samples in the same run (3.51 ps before). A sigma fitted to twelve instances scatters by about a fifth of itself, and each pair of fits lies about that far from the 30-sample figure, on either side, so the row's margin (39.88 dB before, 43.08 dB after) moved with the draw while the rows took the fitted sigmas as exact.

.. list-table:: hr bench on the merged extraction, CI run of 79b3ff6
   :header-rows: 1

   * - figure
     - slow_cold 1
     - slow_cold 2
     - slow_hot 1
     - slow_hot 2
   * - hr3_p5_db (row hr3, at least 38)
     - 43.08
     - 44.00
     - 45.48
     - 46.17
   * - hr5_p5_db (row hr5, at least 38)
     - 46.84
     - 48.05
     - 48.91
     - 49.50
   * - width_sigma_ps
     - 2.82
     - 2.79
     - 1.73
     - 2.17
   * - centre_sigma_ps
     - 0.53
     - 0.41
     - 0.42
     - 0.30
   * - width_on_ps
     - 333.46
     - 333.42
     - 377.64
     - 377.59

The present bench, with I and Q, the nominal part from a mismatch-free instance, each sigma drawn from its fit's spread and the responses of the conduction waveforms, read the figures below. The two samples of each corner lie within 0.6 dB of each other on HR3 and 0.8 dB on HR5. The instances' mean even/odd width moves from 0.06 to 0.93 ps between samples, against 0.31 ps nominal at slow_cold, and no longer enters the draw. The nominal part reads 62.77 and 64.55 dB of HR3 and HR5 at slow_cold and 63.46 and 65.30 dB at slow_hot, and hr_nominal reads 63.92 and 65.78 dB at tt (64.02 and 65.79 dB on I, 63.92 and 65.78 dB on Q), where hard pulses at the same edges give 60.59 and 63.74 dB on I.

.. list-table:: hr bench, CI run of 9ef2394
   :header-rows: 1

   * - figure
     - slow_cold 1
     - slow_cold 2
     - slow_hot 1
     - slow_hot 2
   * - hr3_p5_db (row hr3, at least 38, worse of I and Q)
     - 43.74
     - 43.98
     - 46.15
     - 46.67
   * - hr3_i_p5_db
     - 43.99
     - 44.00
     - 46.92
     - 46.67
   * - hr3_q_p5_db
     - 43.74
     - 43.98
     - 46.15
     - 46.78
   * - hr3_plain_p5_db (sigmas taken as exact)
     - 44.11
     - 44.70
     - 46.52
     - 46.94
   * - hr5_p5_db (row hr5, at least 38)
     - 48.59
     - 49.11
     - 49.42
     - 50.21
   * - hr5_i_p5_db
     - 48.76
     - 49.11
     - 49.56
     - 50.21
   * - hr5_q_p5_db
     - 48.59
     - 49.55
     - 49.42
     - 50.75
   * - hr5_plain_p5_db
     - 48.57
     - 49.69
     - 49.64
     - 51.07
   * - width_sigma_ps
     - 2.82
     - 2.79
     - 1.73
     - 2.17
   * - centre_sigma_ps
     - 0.53
     - 0.41
     - 0.42
     - 0.30
   * - width_mean_ps of the instances
     - 0.93
     - 0.06
     - 0.53
     - 0.10

A sample takes about 3 CPU minutes (12.0 for the four samples of the CI run of 9ef2394).

Transistor HR check
~~~~~~~~~~~~~~~~~~~

make hr_check runs the whole receiver with one tone at 320, 950 and 1580 MHz (f_LO, 3 f_LO and 5 f_LO, each 5 MHz above) and the testmode bench, at tt and in mismatch samples 1 and 2 at slow_cold, and the model's front-end decks (lna, switch and passives of benches/model, nominal devices) at both corners (signoff/study_hr_check.toml). The tone deck holds the same elements as the testmode deck in the same order ahead of the receiver, so a sample draws the same devices in both. Transistor HR_n on each output is the conversion gain at 320 MHz less that at the harmonic tone, each against the voltage at RFIN. The model is fed with the same sample's gate waveforms at the main bank (the mean of the last four LO periods of the 320 MHz record), the front end of its corner and the signed path gains of its testmode run. Its figures are printed beside those of hard pulses at the record's edges, and the check fails where the model misses the transistors by more than 3 dB.

The first check used the generator before the stronger third stage, on I alone, with hard pulses in the model. It put the model within 3 dB on HR3 and 4.1 to 10.5 dB low on HR5, and a scratch solution with conduction waveforms came within 3 dB at tt and in sample 2. The check below is on the present generator and both outputs. Its tone and testmode runs are those of make hr_check (79 CPU minutes, 22 minutes with JOBS=5), and its front-end runs were made afterwards with signoff sim of the same configuration.

.. list-table:: Transistor HR check on the present generator, make hr_check (dB)
   :header-rows: 1

   * - case
     - output
     - HR3 transistors
     - HR3 model
     - HR3 hard pulses
     - HR5 transistors
     - HR5 model
     - HR5 hard pulses
   * - tt, nominal
     - I
     - 64.08
     - 68.66
     - 65.65
     - 67.96
     - 67.59
     - 64.23
   * - tt, nominal
     - Q
     - 64.61
     - 62.66
     - 58.14
     - 66.75
     - 63.94
     - 63.57
   * - slow_cold, sample 1
     - I
     - 60.26
     - 54.68
     - 49.98
     - 49.47
     - 53.08
     - 49.83
   * - slow_cold, sample 1
     - Q
     - 54.23
     - 68.17
     - 55.53
     - 57.52
     - 57.03
     - 55.29
   * - slow_cold, sample 2
     - I
     - 42.31
     - 42.10
     - 41.15
     - 46.79
     - 47.01
     - 44.21
   * - slow_cold, sample 2
     - Q
     - 47.81
     - 49.41
     - 48.79
     - 44.71
     - 53.52
     - 50.51

With conduction waveforms the model comes within 3 dB of the transistors on HR5 at tt on both outputs, where hard pulses read 3.7 and 3.2 dB low, and within 1.6 dB on every figure of sample 2 but HR5 on Q. Five of the twelve figures still miss by more than 3 dB: HR3 on I at tt (4.6 dB high, at 64 dB), HR3 on I, HR3 on Q and HR5 on I in sample 1 (5.6 low, 13.9 high and 3.6 high), and HR5 on Q in sample 2 (8.8 dB high, at 44.7 dB on transistors). The mismatch cases are limited by the test-mode gains that feed the model. The same testmode runs give path_gain_error_db = 0.066 and 0.119 dB in samples 1 and 2, and a 1.4% error of one path's gain alone sets HR5 near 55 dB. The miss of HR5 on Q in sample 2 is more than that error explains and its cause is not separated. The model reads high there, and the transistors' 44.7 dB lie 6.7 dB above the row's limit. The misses are listed in signoff/pending (hr_check_model).

Model
-----

The gain and noise model (rx315/gain.py) is written as its equations, and the model bench (rx315/model_bench.py) takes every parameter from a deck of the block at the corner being judged. It compares the model with the conversion gain of the whole receiver in transistors at the same corner, in one command that runs its decks one after another.

The conversion gain from RFIN to the I output is

CG = 2 (1 + sqrt(2) w) m G_m R2 x ``|Z_X/(Z_X + R_on + 1/(j w Cc))|`` x 1/``|1 + j 2 pi f_IF R2 C2|`` x k_TIA x k_comb

with w = 12/17. With m = sin(pi/8)/pi and w = 1/sqrt(2) the leading factor is 4 sin(pi/8)/pi = 0.487. The combiner's feedback resistance over its main input resistance multiplies it. That ratio is 7/12 since the noise work (combiner_ratio, counted from the units of rx_hrc, which must all be of one size), and k_comb is the combiner's measured gain over it. Z_X is r_o in parallel with C_X, m is the mixer factor of the real conduction waveform, and k_TIA and k_comb are the closed-loop gains of one TIA and of the combiner over their ideal values, which carry each loop's finite gain.

.. list-table:: Model parameters and the decks in benches/model that give them
   :header-rows: 1

   * - deck
     - circuit
     - parameters
   * - lna.sp
     - rx_lna with rx_bias at its self-biased operating point, 320 MHz, with the Cc bottom-plate estimate at X
     - G_m = abs(y21), r_o and C_X from y22, input admittance y11, short-circuit output noise current at 320 MHz, 7 f_LO and 9 f_LO
   * - switch.sp
     - one 24 um switch of rx_npath, source at VCM, 1 mV across it, gate swept from 0 to 2 V; the bank's common node with every switch off; one baseband node with its switch off
     - conductance against gate voltage, R_on at VDD, C_M (with the 100 fF wire estimate of M), the feedback node's capacitance (with the wire and bottom-plate estimates of FB), the hold cap C_H
   * - passives.sp
     - R2, RF, C2, CF, Cc and Cf as the kit's devices
     - their values at 5 MHz, and the .noise of R2 and RF against 4kTR
   * - lo.sp
     - the extracted rx_lo into both banks through rx_lo_route, as in the phases bench, 20 ns
     - the gate waveforms of the main bank over the last two LO periods
   * - tia.sp
     - one rx_amp with its R2 || C2 pair, the hold caps of both banks, RF || CF, a combiner unit and the bottom plates on each output
     - transimpedance and differential output noise at 5 MHz
   * - combiner.sp
     - rx_hrc with both rx_amp, the output load of the receiver, path pair 0 driven by ideal sources at VCM
     - gain from D0 to I at 5 MHz, and the output noise of I and of Q at 5 MHz
   * - benches/rx.sp
     - the whole receiver in run mode, stopped at 300 ns
     - cg_transistor_db, fitted over 100 to 300 ns

The mixer factor m comes from the periodic steady state of a linear circuit whose switches are conductances that vary over the LO period. Each switch's conductance is its swept conductance at the gate voltage of the LO record. The transconductor is a current source with r_o || C_X at X, Cc joins X to M, C_M loads M, and every baseband node is held at ground. The circuit is solved over the tones f_RF + n f_LO (``|n| <= 60``, which changes m by less than 0.01% against 240 at tt), and m is the I output's baseband current divided by the share that the division passes and by 2 (1 + sqrt(2) w). Ideal 12.5% pulses of 1/R_on give m = sin(pi/8)/pi. The real pulses conduct for less of the period, and in the gaps between them the transconductor's current charges C_X, C_M and Cc rather than flowing into a path, so m falls below the ideal value. The same circuit, driven at 7 f_LO + f_IF and 9 f_LO + f_IF, gives the folding gains of the transconductor's noise (fold_7 and fold_9 against 1/7 and 1/9 for ideal pulses).

With the factors of the plan alone (cg_plain_db) the model reads 1.65 dB above the transistors at tt and 2.27 dB at slow_hot. Three terms close the gap. The mixer factor of the real conduction waveform takes 0.60 dB at tt and 1.15 dB at slow_hot, where R_on is highest and the LO rises slowest. The combiner's finite loop gain takes 0.43 and 0.62 dB, because its noise gain is 3.4 (12 kohm of feedback against 12 and two 17 kohm inputs in parallel) and its op-amps run at half the TIA's current. The TIA's finite loop gain takes 0.06 dB.

The figures below came from signoff sim runs of the model bench with the generator before the stronger third stage. With the stronger third stage the mixer factor at tt costs 0.26 dB instead of 0.60 dB, and the model reads 26.25 dB against 25.81 dB on transistors (cg_error_db = 0.44, signoff sim at tt with the receiver record then at 300 ns from a tone on at the start). In the CI run of c22fed5 cg_error_db is 0.45, 0.44, 0.43 and 0.52 dB and nf_est_db 5.54, 4.56, 7.36 and 4.48 dB at tt, slow_cold, slow_hot and fast_cold. The CI run of 79b3ff6, with the generator's fingers merged, reads the same to 0.01 dB (cg_error_db 0.45, 0.44, 0.43 and 0.52 dB, nf_est_db 5.54, 4.56, 7.36 and 4.48 dB). These noise figures and those of the table below left out the combiner and the feedback shunt (Noise figure estimate).

.. list-table:: Model bench, nominal devices, signoff sim of signoff/rx315.toml
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - gm_ms
     - 37.90
     - 38.44
     - 31.39
     - 44.33
   * - ro_ohm
     - 514
     - 611
     - 633
     - 396
   * - cx_ff
     - 500
     - 481
     - 477
     - 537
   * - ron_ohm
     - 59.7
     - 80.9
     - 107.7
     - 35.4
   * - r2_ohm, c2_pf
     - 1499, 7.48
     - 1653, 8.36
     - 1795, 8.36
     - 1251, 6.64
   * - mixer_factor (ideal 0.1218)
     - 0.1137
     - 0.1029
     - 0.1067
     - 0.1170
   * - mixer_loss_db
     - -0.60
     - -1.47
     - -1.15
     - -0.35
   * - division_db
     - -1.33
     - -1.40
     - -1.67
     - -1.24
   * - pole_db
     - -0.51
     - -0.75
     - -0.87
     - -0.29
   * - combiner_loop_db
     - -0.43
     - -0.40
     - -0.62
     - -0.40
   * - cg_plain_db
     - 26.99
     - 27.66
     - 26.21
     - 27.10
   * - cg_model_db
     - 25.91
     - 25.77
     - 24.40
     - 26.26
   * - cg_transistor_db
     - 25.34
     - 25.33
     - 23.95
     - 25.58
   * - cg_error_db (row model_agreement, at most 1)
     - 0.57
     - 0.44
     - 0.45
     - 0.69
   * - nf_est_db (stretch row noise_figure, at most 7)
     - 5.70
     - 4.92
     - 7.73
     - 4.57

The model reads high by 0.44 to 0.69 dB at every corner, and row model_agreement is met at all four corners.

The mixer factor falls furthest at slow_cold (1.47 dB), where only the top 0.3 V of the LO swing turns a switch on, so the conduction gaps are widest.

The mixer factor was checked on transistors with a scratch deck (not kept) of rx_lna with rx_bias, Cc, the bottom-plate and wire estimates, and the main bank driven by the extracted generator through the route, with every baseband node held at VCM by a 0 V source. RFIN was driven at 354.375 MHz, so that the 39.375 MHz baseband and every mixing product fit whole cycles into eight LO periods, and M was started at 0.3 VDD. The I combination of the eight path currents, per volt at RFIN, agreed with the model's periodic solution within 0.01 dB at tt and 0.10 dB at slow_cold (model high), while ideal 12.5% pulses read 0.62 and 1.61 dB high.

The rest of the error at tt lies in the baseband and in the translational loop. A scratch copy of the receiver (not kept) with the feedback bank's gates held at VSS, and a second bank on the same LO lines as their load, read 25.54 dB over 100 to 300 ns, still rising by about 0.02 dB every 10 ns, so about 25.56 dB settled, against 25.34 dB with the loop closed. The loop therefore takes about 0.2 dB off the gain from RFIN, which fits the feedback that the banks return to RFIN at 7 f_LO and 9 f_LO and fold back onto the output. The remaining 0.35 dB is between the decks of the TIA and combiner and the receiver, where each TIA input also sees the mixer. Neither term is in the model.

Noise figure estimate
~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic steady-state or periodic noise analysis, so nf_est_db is an estimate from .noise of each block, combined by the model (noise_factor in rx315/gain.py). Every block on the signal path is counted, on each output, and nf_est_db is the worse output's estimate.

.. list-table:: Noise sources of the estimate and their referral
   :header-rows: 1

   * - group
     - noise
     - referral to the source
   * - transconductor
     - short-circuit output current of rx_lna with its tail and rx_bias (lna.sp) at 320 MHz, and at 7 f_LO + f_IF and 9 f_LO + f_IF through the folding gains
     - through G_m and abs(1 + R_s y_in)^2
   * - main switches
     - 4kT R_on of the conducting switch at the corner's temperature, in series between M and the TIA's virtual ground, as the current v_n (Y_X + Y_M (1 + Y_X Z_c)) at X that it equals, folded alike
     - as the transconductor
   * - TIAs
     - differential output of one rx_amp with its R2 pair, common-mode loop and bias at 5 MHz, each input loaded by the mixer's baseband source as a noiseless resistance (tia.sp), (1 + 2 w^2) of it at each output through the combiner's closed-loop gain
     - through the conversion gain and abs(1 + R_s y_in)^2
   * - feedback
     - current of RF, raised by (1 + R_on/RF) for the feedback switch in series, upconverted by the feedback bank
     - 8 m^2 R_s^2
   * - combiner
     - differential output of rx_hrc with both rx_amp and the 20 kohm, 1 pF load at 5 MHz (combiner.sp), on I and on Q
     - through the conversion gain from a matched input, (2 v_c / CG)^2

The translational loop acts alike on the source and on every noise source inside it, so those sources are referred to the source through R_s in parallel with the input's open-loop admittance, and the loop's own gain drops out. That admittance is y11 of rx_lna, the RFIN wire estimate, and the feedback branch with the TIA outputs held: Cf, the feedback bank's conduction waveforms, and RF with CF and the hold cap on each baseband node, solved over the LO harmonics like the main bank (feedback_admittance). It presents 239 ohm at tt and 282 ohm at slow_cold (zfb_ohm), close to R_on + 0.12 Z_BB, and raises the transconductor and TIA shares by 1.45 dB at tt. The combiner follows the loop, so its output noise is compared with the source's own noise at the output, half the source's EMF at a matched RFIN times the conversion gain.

The shares are taken against the source's noise in the wanted sideband, as the plan budgets it. The shares of the transconductor, the switches and RF are ratios at one frequency and hold for either sideband, while the TIA and combiner shares compare baseband noise with one sideband of the source, which is 3 dB stricter on them than a double-sideband reading. The estimate leaves out the source's own noise folded from 7 and 9 f_LO, the transconductor's and switches' noise at 3 and 5 f_LO, which the combiner rejects like the signal's harmonics, folding from 15 f_LO and above, the jitter of rx_lo, and the 20 uA reference, which stands for the off-chip IBIAS and is silent. In the receiver the mixer joins each TIA input to M, and that source impedance raises the op-amp's noise gain at 5 MHz. The model solves it from the same periodic circuit as the mixer factor, with a differential current driving one path pair's baseband nodes, every other path's node held at ground by its TIA, and the hold caps removed again from the result (baseband_admittance). Its real part is 3.06 kohm at tt, 3.67 kohm at slow_cold and slow_hot and 2.55 kohm at fast_cold (source_ohm, about 6 to 7 times abs(R_on + Z_X)), and its capacitive part is under 30 fF. The TIA deck carries it as a noiseless resistor (noisy=0) from each input, because the transconductor's and switches' own noise is counted at X. The passives deck checks that R2 and RF make their 4kTR in .noise (ratios of 1.000 at every corner).

.. list-table:: Noise estimate by group, model bench, CI run of 9ef2394
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - transconductor share
     - 1.34
     - 0.84
     - 2.04
     - 0.96
   * - main switch share
     - 0.011
     - 0.009
     - 0.027
     - 0.006
   * - TIA share
     - 2.25
     - 1.63
     - 3.79
     - 1.72
   * - RF share
     - 0.004
     - 0.002
     - 0.004
     - 0.003
   * - combiner share
     - 48.9
     - 35.7
     - 85.4
     - 35.3
   * - source at the I output (nV/sqrt(Hz))
     - 9.18
     - 9.50
     - 8.00
     - 9.42
   * - transconductor at the I output
     - 10.64
     - 8.74
     - 11.42
     - 9.23
   * - TIAs at the I output
     - 13.78
     - 12.12
     - 15.57
     - 12.34
   * - combiner at the I output
     - 64.2
     - 56.8
     - 73.9
     - 56.0
   * - zfb_ohm
     - 239
     - 282
     - 301
     - 198
   * - nf_est_db (I and Q alike, stretch row noise_figure, at most 7)
     - 17.28
     - 15.93
     - 19.65
     - 15.91

The combiner dominates at every corner, with 93 to 94% of the noise factor above 1, and the estimate reads the same on Q because the combiner's two halves are alike. The TIAs come second and the transconductor third, while the switches and RF add 0.03 at most together. The estimate is worst at slow_hot, where the conversion gain is lowest and the combiner's op-amps are noisiest.

The first estimate (4.5 to 7.4 dB, CI runs of c22fed5 and 79b3ff6) left out the combiner, which the plan's noise budget left out as well, and took the input admittance of rx_lna alone. The combiner follows the TIAs with a gain of about 2, outside the loop, so its noise reaches the output undivided. Its .noise at tt gives 64.2 nV/sqrt(Hz) at the I output, of which its resistors (12 and 17 kohm inputs, 12 kohm feedback) make 36.8 nV/sqrt(Hz) by arithmetic and its op-amps the rest through a noise gain of 3.4, against 9.2 nV/sqrt(Hz) from the source. The fix is the estimate above, and the stretch row noise_figure is now missed at every corner.

A noise figure of 7 dB leaves 4.0 of noise factor above 1. At tt the transconductor, switches, TIAs and RF already take 3.61 of it, so with them as they are the combiner would have to fall from 64.2 to 5.8 nV/sqrt(Hz) at the I output (21 dB). With the plan's budget of 10 nV/sqrt(Hz) a group, the transconductor as it is (10.6), the TIAs brought from 13.8 to 10 and the combiner to 10, the estimate at tt is 6.7 dB. The combiner's 64.2 nV/sqrt(Hz) splits into 36.8 from its resistors and 52.6 from its op-amps. Gain A ahead of the combiner divides its share by A^2, its resistors' part scales with the square root of their value at a fixed noise gain, and the op-amps' part follows the rx_cmfb load devices. A gain of 4 ahead of it, resistors at a quarter of their value and op-amps at half their noise would give sqrt(18.4^2 + 26.3^2)/4 = 8.0 nV/sqrt(Hz). At slow_hot the estimate without any combiner noise would still read 8.4 dB (shares 2.04, 0.03, 3.79 and 0.004), so the TIA share must fall there as well, by the same quieter common-mode loop. Gain ahead of the combiner is limited by the blocker's swing at the TIA outputs (the desense row), and added current by the 30 mW at tt, against 29.63 mW now.

The TIA's own noise is dominated by the common-mode loop. A breakdown of the TIA deck's .noise at slow_hot (a scratch run of the model bench's tia deck, 20 kHz around 5 MHz, earlier generator sizes) put 73% of its output noise power in the two first-stage load devices of rx_cmfb (xmlp and xmln, 40 um at l = 0.5 um), 14% in the two R2 and 10% in the input pair. These devices inject their current straight into the op-amp's first-stage output nodes, and their noise is uncorrelated between the two sides, so it is differential. At tt the same devices carry 75% of the TIA output noise power, two thirds of it flicker noise at 5 MHz. The combiner's two op-amps are the same rx_amp and carry the same devices.

Lower noise
~~~~~~~~~~~

The estimate was brought under 7 dB at every corner by five changes, each judged by the model bench at every corner and by the desense bench at slow_cold, within the 30 mW of row supply_power. The TIA gain is 2.5 times the first cut's (R2 3.7 kohm, RF 4.0 kohm, C2 and CF divided by 2.5, so the poles and the match stay), which divides the combiner's share by about six. The combiner's units fell from 1 kohm to 200 ohm (w = 5.73 um) at the same 12:17 counts, and its feedback from 12 to 7 units, so the I output swings about as far as the TIA outputs. The op-amp's common-mode loads are degenerated and its input pair doubled (Baseband amplifiers). Its pull-ups got a class-AB drive, which carries the blocker's peaks and let the pull-ups fall from 48 to 32 fingers, and the power saved put the combiner amplifiers at the TIA's 20 uA bias and the transconductor's tail at 60 uA. The transconductor was widened at the same time (Transconductor).

The starting point is the first cut with the TIA deck loaded by the mixer's source (model bench on the first cut's netlists, scratch run): nf_est_db 17.49, 16.10, 19.83 and 16.14 dB at tt, slow_cold, slow_hot and fast_cold, with TIA shares of 3.98, 2.63, 6.08 and 3.24 against 2.25, 1.63, 3.79 and 1.72 without the source. Its split by group follows, and the landed design's split is given below the attempts.

.. list-table:: Noise estimate by group before the redesign, first cut with the mixer's source on the TIA deck (scratch run of the model bench)
   :header-rows: 1

   * - share
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - transconductor
     - 1.343
     - 0.845
     - 2.038
     - 0.962
   * - main switches
     - 0.011
     - 0.009
     - 0.027
     - 0.006
   * - TIAs
     - 3.981
     - 2.627
     - 6.082
     - 3.238
   * - RF
     - 0.004
     - 0.002
     - 0.004
     - 0.003
   * - combiner
     - 49.75
     - 36.23
     - 87.00
     - 35.93

.. list-table:: Recorded attempts at a noise figure of 7 dB, model bench at every corner (scratch runs with signoff sim, and the CI runs named)
   :header-rows: 1

   * - attempt
     - tt (dB)
     - slow_cold (dB)
     - slow_hot (dB)
     - fast_cold (dB)
     - supply power at tt (mW)
     - desense at slow_cold (dB)
   * - start: the first cut, TIA deck with the mixer's source
     - 17.49
     - 16.10
     - 19.83
     - 16.14
     - 29.63
     - 0.808
   * - 1: TIA gain times 3, 200 ohm combiner units with 6 feedback units, combiner amplifiers at 20 uA, first-cut op-amp and transconductor
     - 9.53
     - 8.11
     - 11.51
     - 8.55
     - 32.23
     - 0.879
   * - 2: as 1 with the degenerated loads and wider pair, the wider transconductor, and the combiner amplifiers back at 10 uA for power
     - 5.69
     - 4.34
     - 7.79
     - 4.46
     - 29.36
     - 2.95
   * - 3: as 2 with the class-AB pull-up drive at 32 fingers, the combiner amplifiers at 20 uA and the transconductor's tail at 60 uA (CI run of 4b82bbb)
     - 4.54
     - 3.41
     - 6.36
     - 3.49
     - 29.04
     - 0.987
   * - 4: as 3 with the TIA gain at 2.5 and 7 feedback units (landed, CI run of f90ea76)
     - 4.94
     - 3.76
     - 6.87
     - 3.84
     - 29.04
     - 0.966

Attempt 1 met nothing but the gain. Its combiner amplifiers at the TIA's bias took the receiver to 32.2 mW, and the common-mode loads still made 77% of the combiner's noise. Attempt 2 was under 30 mW and reached 7.79 dB at slow_hot, but with the combiner amplifiers at 10 uA their class-A output stages clipped on the blocker and desense read 2.95 dB. Two fixes inside class A were run and rejected: the TIAs at 15 uA with the combiner at 20 uA (29.62 mW, desense 1.18 dB), and the combiner's units at 430 ohm (desense 0.991 dB, but only with its pole at 21 MHz, which takes the baseband bandwidth under 10 MHz at slow_hot, and 1.13 dB with the pole at 44 MHz) or 626 ohm (desense 0.960 dB, 8.70 dB at slow_hot). Attempt 3 met every row of the receiver but one: in its CI run test_path_gains read 0.110 dB in tt sample 2 against 0.1 dB (0.033 and 0.095 dB in samples 1 and 3). Attempt 4 is the landed design.

The miss of attempt 3 paired up by TIA: with each path's test-mode gain and running gain normalised, paths k and k+4 agreed within 0.026 dB, and the paths of TIA 1 read 0.08 and 0.11 dB low in test mode. Test mode reads a held path through the combiner, while the running gain is read across R2. Four times the combiner's unit area (w = 11.46 um) left the sample at 0.106 dB, so the weights' mismatch was not the cause. At three times the first cut's R2, a TIA's loop gain at 5 MHz is about 14 and its input impedance there about 100 ohm, against about 25 ohm in the first cut, so each TIA's own share of its paths' current in running mode moves with its op-amp's mismatch, which the held path of test mode does not see in the same way. Halving the Miller capacitor would raise that loop gain but cut the common-mode margin to 45 deg at fast_cold. A TIA gain of 2.5 read 0.029 to 0.085 dB over the three samples, and with the combiner's feedback raised from 6 to 7 units to win back the combiner's noise, 0.035 to 0.086 dB (testmode at tt, scratch runs).

The TIA gain was capped by the blocker's swing. With the first cut's combiner gain cut by the same factor, desense at slow_cold read 0.795 dB at a TIA gain of 2.5 and 0.820 dB at 3, with the TIA outputs down to 0.181 V and 0.124 V and 1.26 and 1.49 V peak to peak across a TIA (desense deck with the swings measured over 400 to 600 ns, scratch runs). Attempt 1 read 0.879 dB with the TIA outputs down to 0.127 V and the I outputs to 0.196 V (1.20 V peak to peak across I). Review case K2 had kept the combiner's gain, and its I outputs clipped first.

The landed design's estimate by group is below. At slow_hot the transconductor's share is 1.39, within its budget of 1.4, the TIAs' 0.39 against 1.3, and the combiner's 2.06 against 1.3, so the total of 3.86 above the source is met through the room that the TIAs leave. The combiner is now set by its amplifiers' input pairs and its units together, and the transconductor by its G_m, which more current would raise further but for the power limit.

.. list-table:: Noise estimate by group, model bench, CI run of f90ea76 (I and Q alike)
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - transconductor share
     - 0.876
     - 0.578
     - 1.386
     - 0.612
   * - main switch share
     - 0.009
     - 0.008
     - 0.022
     - 0.004
   * - TIA share
     - 0.202
     - 0.123
     - 0.389
     - 0.129
   * - RF share
     - 0.001
     - 0.001
     - 0.001
     - 0.001
   * - combiner share
     - 1.034
     - 0.666
     - 2.060
     - 0.675
   * - source at the I output (nV/sqrt(Hz))
     - 16.47
     - 17.24
     - 14.46
     - 16.56
   * - transconductor at the I output
     - 15.42
     - 13.11
     - 17.03
     - 12.95
   * - TIAs at the I output
     - 7.40
     - 6.05
     - 9.02
     - 5.95
   * - combiner at the I output
     - 16.75
     - 14.07
     - 20.76
     - 13.60
   * - mixer source at a TIA input (source_ohm)
     - 2720
     - 3112
     - 3138
     - 2484
   * - nf_est_db (stretch row noise_figure, at most 7)
     - 4.94
     - 3.76
     - 6.87
     - 3.84

In the same CI run the TIA loop has 89.9 to 94.5 deg of phase margin, the combiner loop 101.6 to 104.2 deg and the common-mode loop 64.3 to 71.2 deg (opamp_loop), each op-amp draws 1.10 mA at tt, start-up settles within 3.76 us from a ramp and 4.14 us from outputs at VDD, desense reads 0.966 dB at slow_cold and 0.135 dB at tt, test_path_gains 0.035 to 0.086 dB, and model_agreement 0.18 to 0.42 dB. Under the blocker at slow_cold the TIA outputs reach down to 0.137 V with 1.42 V peak to peak across a TIA, and the I outputs to 0.158 V with 1.34 V peak to peak across I (the desense deck of f90ea76 with the swings measured over 400 to 600 ns, a scratch run that read the same 0.966 dB). The supply power by block at tt is in the datasheet (make power on f90ea76).

Co-simulation path
~~~~~~~~~~~~~~~~~~

The model bench writes its receiver deck itself, with the path of the sequencer's Icarus image filled in. Run from a folder whose path held a capital letter, ngspice lowercased that path, Icarus found no file, the generator stayed in reset and the receiver run read -104 dB of gain, which only row model_agreement caught. signoff's own decks copy the image beside the deck under a lowercase name. The model bench now does the same, and a log that says a co-simulator's image could not be opened fails the bench (log_errors, with its test).

Record length and run time
~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's receiver record is the rx deck stopped at 300 ns, with the fit over 100 to 300 ns. In the first runs of the bench, which kept the 400 ns record, the fit over 100 to 300 ns read 25.337 dB against 25.348 dB over 200 to 400 ns at tt (0.011 dB), and 23.948 dB against 23.982 dB at slow_hot (0.034 dB). The 300 ns bench reads 25.337 dB at tt and 23.948 dB at slow_hot, against 25.348 and 23.982 dB from the rx bench in the CI run of 94fca18.

.. list-table:: CPU time of one model run, signoff sim with two corners side by side
   :header-rows: 1

   * - corner
     - CPU minutes
   * - tt
     - 9.1
   * - slow_cold
     - 8.3
   * - slow_hot
     - 8.1
   * - fast_cold
     - 11.7

The receiver transient is most of it. The LO record takes about 1 CPU minute and the other decks a few seconds. The 400 ns record took 12.4 CPU minutes at tt and 11.2 at slow_hot. A second run at each corner, after changes that only refuse drifted decks, gave the same figures in 10.2, 8.5, 8.9 and 11.6 CPU minutes (tt, slow_cold, slow_hot, fast_cold) on a machine shared with other runs, so a CI run spent about 37 to 40 CPU minutes on the bench. With the generator's fingers merged it took 23.3 CPU minutes over the four corners (CI run of 79b3ff6).

Crossed corners
---------------

The project corners pair slow devices with high R and C and fast devices with low R and C. The crossings ss_lowrc (ss, 1.62 V, -40 C, low R and C), ff_highrc (ff, 1.98 V, -40 C, high R and C) and ff_hot_low (ff, 1.62 V, 125 C, low R and C) were each run once on opamp_loop, startup, startup_hot and rx, and ss_hot_lowrc (ss, 1.62 V, 125 C, low R and C) on all but rx, from a development configuration outside CI, with the first-cut generator. Every row held.

.. list-table:: Crossed corners, one run each
   :header-rows: 1

   * - bench
     - figure
     - ss_lowrc
     - ff_highrc
     - ff_hot_low
     - ss_hot_lowrc
   * - opamp_loop
     - tia_pm_deg
     - 79.8
     - 91.2
     - 86.6
     - 78.8
   * - opamp_loop
     - combiner_pm_deg
     - 108.4
     - 117.4
     - 104.2
     - 101.9
   * - opamp_loop
     - cm_pm_deg
     - 60.8
     - 74.4
     - 70.4
     - 62.1
   * - startup
     - settle_us
     - 2.71
     - 3.22
     - 2.77
     - 2.60
   * - startup_hot
     - settle_us
     - 3.10
     - 3.68
     - 3.28
     - 3.10
   * - rx
     - cg_db
     - 24.23
     - 28.22
     - 21.88
     - not run
   * - rx
     - s11_db
     - -16.57
     - -13.04
     - -13.17
     - not run
   * - rx
     - overshoot_pct
     - 0.01
     - 0.32
     - 0.05
     - not run
   * - rx
     - power_mw
     - 15.03
     - 20.31
     - 16.60
     - not run

The common-mode phase margin is lowest at the low-R and low-C slow crossings (60.8 deg at ss_lowrc). At ff_hot_low the TIA input pair is at the edge of triode, with 233 mV across it against a V_DSAT of 213 mV, and the TIA loop gain falls to 10 (40 at tt). The phases bench was run at the crossings with the schematic of the new generator, at both clock rates: the nominal edge error stayed below 0.4 ps, and the smallest window margin was 61.5 ps (opening, ss_hot_lowrc at 1.7357 GHz), with 118.6 ps at ff_hot_low. The drawn generator was run again at ff_hot_low, extracted, from the same development configuration: edge error 0.32 ps at 1.26 GHz and 0.41 ps at 1.7357 GHz, window margins of at least 94.8 ps. The generator holds no kit resistor or capacitor and its extracted wiring does not follow the R and C corners, so ss_lowrc repeats slow_cold, ff_highrc repeats fast_cold and ss_hot_lowrc repeats slow_hot. The desense and testmode benches were not run at the crossings.

Run times
---------

The CI run of commit 1e86bf1 (.ci/run in a fresh clone with an empty HOME and nothing beside it), the first with the bandwidth bench, took 86.8 CPU minutes (5114 s of user and 96 s of system time) and 16 minutes 7 seconds on 8 cores. Summed from each run's first to its last file, the bandwidth bench took 24 CPU minutes over its four corners, 2.4 times the rx bench (10), and then testmode 14, model 9, desense 7, phases 6 and hr 5. The machine was faster than the one that made the runs below, where the rx bench took 30.7 and testmode 37.1 CPU minutes (CI run of c0c5113). At those speeds the bandwidth bench would add about 70 CPU minutes to the 150.6 of the run of f90ea76, over the aim of 200, so a run on such a machine must be timed again. The spec check of signoff/rx315.toml took 897 s and the tests 45 s. In a fresh clone of 890f42e with an empty HOME, `make sim` was the first command and ran the rx bench at tt in 3 minutes 3 seconds (3.1 CPU minutes), with the figures of the CI run (cg_db 31.201 dB, power_mw 29.037).

The CI run of commit f90ea76 (.ci/run in a fresh clone with an empty HOME, the noise work landed) took 150.6 CPU minutes (8918 s of user and 121 s of system time) and 25 minutes 32 seconds on 8 cores, with two single-core runs (make power and a desense deck) beside it for its first 14 minutes. The CI run of 4b82bbb, a TIA gain of 3 and otherwise the same, took 144.3 CPU minutes and 22 minutes 59 seconds with nothing beside it. By its CPU time the run needs about 76 minutes on a 2-core machine (not run there). In a fresh clone of 2a46e6c with an empty HOME, `make sim` was the first command and ran the rx bench at tt in 6 minutes 12 seconds (6.1 CPU minutes), with the figures of the CI run (cg_db 31.015 dB, power_mw 29.037).

In a fresh clone of 9ef2394 with an empty HOME, `make sim` was the first command. It built the sequencer, drew and extracted the generator, found numpy and pytest installed, printed what each step runs and about how long it takes before it started, and ran the rx bench at tt in 6 minutes 55 seconds (6.8 CPU minutes), with the figures of the CI run (cg_db 25.806 dB, s11_db -18.312 dB, power_mw 29.634). `make check` was the first command in the fresh clone of the CI run below.

The CI run of commit c0c5113, the first with the sequencer benches, took 149.1 CPU minutes (8817 s of user and 127 s of system time) and 24 minutes 24 seconds on 8 cores. Every figure of the receiver and the generator reads as in the runs of 9ef2394 and 12d7f56. The sequencer_flow bench took 2.5 minutes from its start to its last file, on two threads, and the sequencer bench about a second. The split of the other benches moved by up to 2.8 CPU minutes a bench against the run of 12d7f56 (testmode 37.1, rx 30.7, model 22.8, desense 20.0, phases 18.2 and hr 11.0), and the 391 tests took 94 s. By its CPU time the run needs about 75 minutes on a 2-core machine (not run there).

The CI run of commit 12d7f56, the same benches with more figures printed by the hr benches and one more test, took 149.2 CPU minutes (8844 s of user and 110 s of system time) and 23 minutes 58 seconds on 8 cores, and its rows read the same figures as that of 9ef2394 to the last printed digit. Its split by bench moved by up to 5.8 CPU minutes a bench against the run of 9ef2394 (rx 29.0, testmode 39.9, model 25.4, phases 18.2, desense 21.8 and hr 10.0).

The CI run of commit 9ef2394 (.ci/run in a fresh clone with an empty HOME and nothing beside it) took 151.5 CPU minutes (8983 s of user and 108 s of system time) and 24 minutes 22 seconds on 8 cores. The spec check of signoff/rx315.toml took 1349 s and the tests 70 s. The run is 15.0 CPU minutes over that of 79b3ff6. The hr bench now adds a mismatch-free instance of each deck, the front-end decks and a second draw, and the model bench two .noise points and the feedback branch's solution, which together add 3.5 CPU minutes to the two benches' split, and the new tests take 33 s more. Benches that did not change (rx, testmode, phases and desense) took 10.4 CPU minutes more than in the run of 79b3ff6 for the same decks, so about two thirds of the rise is the run-to-run spread of a shared machine. By its CPU time the run needs about 76 minutes on a 2-core machine (not run there).

.. list-table:: CPU minutes by bench, CI runs of 9ef2394 and 79b3ff6
   :header-rows: 1

   * - bench
     - runs
     - 9ef2394
     - 79b3ff6
   * - testmode
     - 3
     - 36.9
     - 35.3
   * - rx
     - 4
     - 34.8
     - 31.7
   * - model
     - 4
     - 24.7
     - 23.3
   * - phases
     - 43
     - 20.4
     - 17.1
   * - desense
     - 2
     - 19.5
     - 17.1
   * - hr
     - 4
     - 12.0
     - 9.9
   * - startup, startup_hot, opamp_loop, hr_nominal
     - 13
     - 2.5
     - 2.0

The CI run of commit 79b3ff6 (.ci/run in a fresh clone with an empty HOME), the first with the generator's fingers merged (Phase generator, Merged fingers), took 136.5 CPU minutes (8089 s of user and 99 s of system time) and 21 minutes 30 seconds on 8 cores, against 312.8 CPU minutes and 48 minutes for the same benches, rows, corners and samples in the run of c22fed5. By its CPU time it needs about 70 minutes on a 2-core machine (not run there). The spec check of signoff/rx315.toml took 1214 s, and its last runs, the two desense corners, started 11 minutes into it. The split below is the time from each run's log being opened to its last file, summed over the runs of each bench.

.. list-table:: CPU minutes by bench, CI runs of 79b3ff6 (merged fingers) and c22fed5
   :header-rows: 1

   * - bench
     - runs
     - 79b3ff6
     - c22fed5
   * - testmode
     - 3
     - 35.3
     - 72.9
   * - rx
     - 4
     - 31.7
     - 64.8
   * - model
     - 4
     - 23.3
     - 48.3
   * - phases
     - 43
     - 17.1
     - 60.7
   * - desense
     - 2
     - 17.1
     - 41.0
   * - hr
     - 4
     - 9.9
     - 24.4
   * - startup, startup_hot, opamp_loop, hr_nominal
     - 13
     - 2.0
     - 4.2

The CI run of commit c22fed5 (.ci/run in a fresh clone with an empty HOME), the first with the model, hr and hr_nominal benches and the generator with the stronger third stage, took 312.8 CPU minutes (18603 s of user and 168 s of system time) and 47 minutes 58 seconds on 8 cores. It is over the aim of 200 CPU minutes and 30 minutes, and by its CPU time it would need more than the 120 minutes that a run may take on a 2-core machine. The split below is the time from each run's start to its last file, summed over the runs of each bench.

.. list-table:: CPU minutes by bench, CI run of c22fed5
   :header-rows: 1

   * - bench
     - runs
     - CPU minutes
   * - testmode
     - 3
     - 72.9
   * - rx
     - 4
     - 64.8
   * - phases
     - 43
     - 60.7
   * - model
     - 4
     - 48.3
   * - desense
     - 2
     - 41.0
   * - hr
     - 4
     - 24.4
   * - startup, startup_hot, opamp_loop, hr_nominal
     - 13
     - 4.2

The run of commit 6de2572 an hour earlier, the same but with the rx bench at 300 ns from a tone switched on at the start, took 264.4 CPU minutes and 41 minutes 5 seconds. The rx bench went back to its 400 ns transient because the specification names it for the conversion gain, and the same decks ran about a fifth slower in the later run (a phases run 1.4 against 1.1 CPU minutes), so the two runs differ by more than the rx record. The run times vary that much between runs on this machine.

The cuts already made are the 300 ns clocked record of testmode (about 44,300 against 55,800 time points a sample), the shared phases runs at slow_cold, and the hr bench's known counter state with one analysed LO period. The next cuts are the model bench's receiver and testmode's running gains at a 10 MHz IF, whose 100 ns fit window would shorten both clocked records by a third, and a shorter phases record for the mismatch samples from a known counter state; each moves a figure and needs its own check against the present benches. None of them was needed once the fingers were merged, and none was made.

The CI run of commit e1a63c9 (.ci/run in a fresh clone with an empty HOME), the first with the drawn generator in the receiver configuration, took 202.0 CPU minutes (12031 s of user and 90 s of system time) and 34 minutes 29 seconds on 8 cores, with a scratch run of two phases decks beside it for about two minutes. The run of commit 5a2eb61 gave the same tables in 172.6 CPU minutes and 31 minutes 19 seconds; the only change between the two is the order of the benches in signoff/rx315.toml, which did not change the order in which signoff started the runs. Both are over the aim of 30 minutes on 8 cores, and the second over 200 CPU minutes. The extracted generator made the receiver benches slower: a testmode sample took 20 to 22.5 CPU minutes (about 12 before), and the three samples start only when the four rx runs and the 30 phases samples have left cores free, about 9 minutes into the run. Commit 94fca18 then set a 10 ps largest step in phases (the nominal slow_cold figures moved by at most 0.3 ps in two runs) and runs both configurations side by side in make check, each into its own log. Its CI run took 166.8 CPU minutes and 27 minutes 46 seconds on 8 cores. Row gate_oxide adds one nominal phases run at tt, which took 84 s on one core (signoff sim, three runs side by side), and the new phases figures come from the records that the bench already wrote.

The CI run of commit e522f65 (.ci/run in a fresh clone with an empty HOME: pytest, make layout, `signoff run` on signoff/rx315.toml and on signoff/rx_lo.toml with their faults) took 103.2 CPU minutes (6133 s of user and 57 s of system time) and 19 minutes 12 seconds on 8 cores, and ended SIGNOFF OPEN for both configurations. The run of commit 5dbc5e1 gave the same tables in 108.2 CPU minutes, while a second full run shared the machine, and the run of commit e81494f, with testmode at the default code-model tolerance, took 93.4 CPU minutes. By its CPU time the run needs about an hour on a 2-core machine (not run there). The spec check of signoff/rx315.toml took 1046 s and that of signoff/rx_lo.toml 70 s.

Most of the saving came from the whole-receiver benches. ngspice lowers the truncation-error tolerance to 1 when a circuit holds XSPICE code models, and the d_cosim instance of the sequencer therefore roughly doubled the time points of the receiver (5088 against 2824 over 40 ns at tt, with 1191 rejected points against 86). The rx and desense benches now set xtrtol back to the default of 7, which the sequencer's digital events do not need. The testmode bench keeps the tolerance of 1, because at 7 the running gain of each path under mismatch moved by up to 0.08 dB, which is most of the 0.1 dB limit of test_path_gains. It gains its time instead from steps of up to 2 ns, which the solver takes only while the clock is stopped, and from a record that ends 100 ns after the last strobe.

Before that, the rx bench took about 15 CPU minutes at tt with KLU and the co-simulated sequencer (400 ns of transient), the testmode bench about 12 minutes a sample and the desense bench about 25 minutes a corner. The CI run of commit 7c73453 took about 30 minutes on 8 cores and about 230 CPU minutes.
