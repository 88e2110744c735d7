Design review
=============

The plan was reviewed before design work by reading the requirements and the plan alone and working concrete cases through it. Each failing case below was accepted and the plan changed. The last column names the bench, test or run that covers the case, or the part of the design that will cover it once it is built. Cases T1 and T2 came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The running gain of path k was read at the output of op-amp (k mod 4), where the CM loop makes paths k and k+4 identical. With R2 at 1.4% sigma the path-gain row fails in most 3-sample runs even when test mode reads every path right, and a test mode that swaps k and k+4 passes.
     - blocks a row
     - The running gain of path k is the 5 MHz amplitude across its own R2 || C2 (BBk to the output that feeds it).
     - testmode at tt, 3 mismatch samples (rx315/testmode_figures.py), row test_path_gains met at 0.052 to 0.099 dB; make review runs the patched copies that rotate PATH by four (with path 0's R2 raised 2%: 0.109 dB, listed in signoff/pending for its thin margin) and that raise one R2 by 2% (within 0.1 dB).
   * - R2
     - The first strobe enters test mode with every path off and the second holds path 0, so eight strobes hold only paths 0 to 6.
     - blocks a row
     - Nine strobes plus two to exit. Each dwell is identified by PATH and must show exactly one LO gate high.
     - testmode prints one gain per PATH value and the rows testmode_missing_paths and testmode_path_mismatches; the sequencer bench will check the same sequence.
   * - R3
     - Even pulses are timed by CLK and odd pulses by CLKB, so their skew is common to every even/odd pair. HR3 = HR5 = 0.83/(w_LO delta) is 38 dB at 5.3 ps while the edge error stays under 8 ps, and a model drawing independent zero-mean skews reads 7 dB high. The HR constants were also for one sideband of I + jQ, 3 dB optimistic on I.
     - blocks a row
     - CLK to CLKB skew budgeted on its own (systematic <= 0.5 ps, sigma <= 0.5 ps). The HR model draws around each path's nominal offset with an even/odd term and per-path sigmas, on the I output.
     - phases prints even_odd_skew_ps and the row clock_skew holds it; the HR model and its unit test are not built yet (pending).
   * - R4
     - Each TIA drives C2 in series with C_H with a feedback factor near 0.69. At 0.8 mA the output pole sits near 170 MHz and the phase margin near 48 deg at tt and 42 deg at slow_hot.
     - blocks a row
     - TIA op-amps get up to 1.5 mA and at least 200 MHz GBW with 60 deg at tt into the real load.
     - opamp_loop at every corner; rx.power_mw at tt.
   * - R5
     - The translational loop's two close poles (R2 C2 and RF C_H) give 17 to 43 deg at fast_cold, yet a settling figure read after 200 ns could never fail.
     - degrades margin
     - Loop stability is judged by the overshoot of the output envelope after the tone switches on. RF carries CF with RF CF = R2 C2.
     - rx.overshoot_pct at every corner; make review runs the copy with the TIA Miller cap tripled, which read 0.58% against 0.084% unpatched (rx at tt, nominal, with the first-cut generator).
   * - R6
     - The TIA input CM equals its output CM. With the outputs above about 0.85 V at slow_cold the lvt input pair is cut off, and a CM loop acting through the pair never recovers. A ramp from 0 V cannot show this state.
     - blocks every row
     - rx_cmfb injects straight into the first-stage output nodes. The start-up bench adds a case that starts every op-amp output at VDD.
     - startup at every corner, both cases.
   * - R7
     - A window must open and close clear of its pulse's clock edges. The latch delay spreads about 3.5 to 1 between fast_cold and slow_cold, so a generator sized at slow_cold can glitch at fast_cold, where no locked row looks.
     - degrades margin
     - At least 50 ps on both sides at every corner and at both clock rates.
     - rows window_open_margin and window_close_margin on phases at fast_cold and slow_cold, at 1.26 and 1.7357 GHz.
   * - R8
     - The CI estimate left out the fault reruns. Faults on the rx, phases or model rows rerun 30 to 40 CPU minutes each.
     - blocks landing
     - Faults are aimed at short benches, desense runs once for 600 ns at two corners, and the clock is stopped in start-up and during test strobes.
     - the CPU time of the whole CI run is recorded in the design notes.
   * - R9
     - The res_high_po contact head (346/(w + 0.16) ohm, 6.3%/sqrt(w) mismatch) dominates narrow resistors. A 1 kohm R2 at w = 0.69 um has 3.4% sigma.
     - blocks rows
     - R2 and RF at w = 2.85 um, combiner units at w = 1.41 um.
     - spice/rx315.spice and spice/rx_hrc.spice; testmode over 3 samples; the fitted gain sigma of the hr bench is not built yet (pending).
   * - R10
     - The gain equation 0.487 G_m R2 left out the TIA pole and the current division between r_o, Cc and R_on, so a model built on it reads 0.9 to 1.8 dB high.
     - blocks a row
     - The model carries both factors, with r_o and C_X from a transconductor deck.
     - the model bench (rx315/gain.py, rx315/model_bench.py), which also carries the mixer factor of the real conduction waveform and the finite loop gains of the combiner and the TIA; row model_agreement met at 0.44 to 0.69 dB at the four corners (see the design notes, section Model).
   * - T1
     - The entry strobe did not restore TCLK. After a nine-strobe session TCLK is low, so a second session without reset holds an odd gate while PATH reads 0, and every later gain is stored under the wrong index. One session with a check of only one gate high cannot show it.
     - blocks a row
     - The entry strobe sets TCLK to 1 and PATH to 0. The testmode bench runs a second session without reset and counts every dwell whose high gate is not LO[PATH].
     - rtl/rx_seq.sv; testmode row testmode_path_mismatches; the sequencer bench (row sequencer_bench) runs a second session without reset and checks TCLK and PATH after every strobe.
   * - T2
     - The magnitude ``|I + jQ|`` merges two independent weights. A D1-to-I weight 8.3% low reads only 4.1% low in magnitude, so a model applying it to D1 predicts HR3 = 38.3 dB where the true I output gives 32.1 dB.
     - blocks a row
     - The tester records the signed I and Q gains of each held path. The model uses them separately, and the magnitude stays for the path-gain row.
     - testmode prints gain_i_k and gain_q_k; their use in the HR model is not built yet (pending).

Review of the first cut
-----------------------

The first cut was read netlist by netlist, with short single-device runs of rx_lo at slow_cold (ss, 1.62 V, -40 C). Each case below names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Eight stages of 0.42 to 1.28 um devices between CLKP and each LO gate, none shared by the CLK and CLKB chains and four private to one path, gave 5 to 6 ps of random sigma per edge against the plan's 1.1 ps. Upsizing the same structure would need about 30 times the gate area.
     - blocks a row
     - New structure: one receiver for both pins, two shared driver stages with an aligner after each, and one transmission gate a path. The stage split was run for both structures.
     - make stages (study_stages.toml, 30 samples at slow_cold): every shared stage 0.18 to 0.76 ps and the gate 0.32 to 0.36 ps, against 0.72 to 3.75 ps for the first structure; clk to clkb centre skew sigma 0.13 ps. phases at slow_cold, 30 samples (row phase_edge_error): edge_error_ps 0.79 to 3.20 on the schematic of the earlier sizes, 0.98 to 4.67 on the drawn generator, extracted (CI run of e1a63c9).
   * - F2
     - The input clock's duty and pin skew passed straight to the even/odd spacing. A 1% duty error gave spacings of 406.7 and 387.2 ps, and no bench drove a clock that was not ideal.
     - blocks a row
     - Both clock lines come from one receiver whose two halves are cross-coupled, so a duty error or skew at one pin is shared by the even and odd edges.
     - project row clock_distortion (phases at slow_cold, CLKP at 51% duty and CLKN 3 ps late, nominal devices): 4.44 ps. The README states the tolerated distortion.
   * - F3
     - A held path shows no pulse, so every pulse width must lie within about 4.9 ps of the mean (about 1.3 ps sigma) for the path-gain row, and the first generator spread the widths from 414 to 455 ps.
     - blocks a row
     - Both edges of every pulse come from the shared clock lines. The even and odd widths differ only by the clk high-time error, and the private part is the transmission gate's on-resistance.
     - phases prints width_spread_ps (0.80 to 7.61 ps over 30 samples at slow_cold on the drawn generator, extracted; 1.13 to 6.13 ps on the schematic); make stages prints the clk high-time sigma (1.16 ps, schematic); testmode at tt, 3 samples, row test_path_gains met at 0.041 to 0.072 dB on the drawn generator (0.052 to 0.099 dB on the schematic).
   * - F4
     - The LO lines reach two banks beside sixteen 5 pF hold caps. About 300 um of minimum met1 is 270 ohm and 50 fF a bank, against the 30 fF estimate on each line, and LO0 and LO7 are adjacent phases but not neighbours in a straight bus.
     - degrades margin
     - The route is an RC estimate from a floorplan (200 um of met2, 0.3 um wide, to each bank: 83 ohm and 30 fF a branch), equal on all eight lines, in every bench that holds the banks. The pulse tiles are drawn as a ring in phase order, LO0 to LO3 above LO7 to LO4.
     - spice/rx315.spice (rx_lo_route); layout/rx_lo.tcl; signoff/rx315.toml simulates the generator extracted from its layout, with the route estimate only beyond it; phases measures at the bank ends of the route.
   * - F5
     - At slow_cold a switch conducts above about 1.2 V, and the LO rise was twice the fall, so a spread of slews moves the real switching instant where the half-VDD edge does not show it.
     - blocks a row
     - Edges are measured at half VDD and at the switch's turn-on level (the gate voltage at which one switch finger with its source at VCM carries 0.1 uA W/L), and edge_error_ps is the worse.
     - phases prints edge_error_mid_ps, edge_error_on_ps and turn_on_v (1.30 V at tt, 1.32 V at slow_cold, 1.37 V at fast_cold); tests/test_edges.py has a slow-rise case that only the turn-on level catches.
   * - F6
     - The rx_lna tail was in triode at slow_cold (75 mV against a V_DSAT of 149 mV, 1.45 mA), for about 12.5 dB of supply rejection, and its comment said it stayed nearly saturated.
     - degrades margin
     - Wider NMOS core and narrower PMOS, a 3600 um tail at l = 0.35 um mirrored 16:600, and a 16 pF bypass.
     - DC deck of rx_lna (design notes, Transconductor): 135 mV against 71 mV at slow_cold, 32.6 dB supply rejection; rx at every corner.
   * - F7
     - The rx_cmfb tail had 156 mV against a V_DSAT of 164 mV at slow_cold, carried 63 of its 80 uA, and the output common mode sat 24 mV below VCM.
     - degrades margin
     - Error-amplifier pair at l = 0.5 um.
     - opamp_loop at every corner (cm_pm_deg 66.6 to 69.3); the operating point in the design notes (268 mV against 159 mV, common mode within 9.4 mV of VCM).
   * - F8
     - The README's test command failed on a fresh machine, because only .ci/run installed pytest.
     - blocks landing
     - The Makefile installs numpy and pytest when they are missing, and .ci/run calls make check alone.
     - a fresh clone with an empty HOME runs make check.
   * - F9
     - CI took about 230 CPU minutes, about two hours on a 2-core machine.
     - blocks landing
     - ngspice lowers the truncation-error tolerance to 1 for the sequencer's code models, which doubled the time points of every whole-receiver bench. The rx and desense benches set it back to its default, and testmode keeps it, because its running gains under mismatch moved by up to 0.08 dB at the default.
     - the CPU minutes of the whole CI run are recorded in the design notes (Run times).

Review of the new phase generator
---------------------------------

The new generator was reviewed from the specification and a description of the generator with its netlist alone, working concrete cases through it in short ngspice runs at ss, tt and ff.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Test mode could not step. The cross-coupled pair after the receiver (4 um and 8 um) held p1 and n1 against the receiver's test path of two 0.42 um nfets and two 0.84 um pfets in series, so LO7 stayed high in every dwell at tt, ss and ff.
     - blocks a row
     - The first aligner was cut to 1 um and 2 um and the test path widened to 1 um nfets and 4 um pfets.
     - testmode at tt, 3 samples (rows testmode_path_mismatches, 0 in every sample, and test_path_gains); a scratch deck of rx_lo stepped through paths 0 to 7 at tt, slow_cold and fast_cold.
   * - G2
     - Reset was slow and released in the wrong order. The minimum-size rstb and rst inverters drove 112 um of NAND3 gate, rstb rose 0.87 ns before rst fell, and with windows 7 and 0 open at state 0 the phase order stepped back once after every release (an LO7 runt of 0.58 V).
     - cosmetic
     - The static-line inverters were widened to 1 um and 2 um. The latch clocks now start two inverters after the latches' reset devices let go, because one of 30 mismatch samples of the drawn generator at slow_cold left reset in the counter's cycle of unused states (only the even windows opened). The windows are still let go before the counter.
     - row reset_release (phases at slow_cold, reset let go at 4.0, 4.25, 4.5 and 4.75 clock periods); the step back and the runt at the release itself are not checked, so the item stays open in signoff/pending.
   * - G3
     - The worst window-open margin is at slow_hot and 1.7357 GHz (58.7 ps), which no row looked at.
     - degrades margin
     - The window margin rows run at slow_hot too.
     - rows window_open_margin and window_close_margin at fast_cold, slow_cold and slow_hot.
   * - G4
     - The latch clocks of the two phases overlap by 30 to 50 ps, because g falls through a 1.5 um nfet, and the comment claimed they never open together. The ring still counted at every corner tried.
     - degrades margin
     - The comment now states the overlap.
     - phases counts the eight phases in every run (a missing edge fails the measurement), 30 samples at slow_cold.
   * - G5
     - The clk to clkb skew was not defined. clk rises 5.6 ps after clkb falls at half VDD at slow_cold, while the rising edges are evenly spaced.
     - cosmetic
     - even_odd_skew_ps is the skew of the odd pulse centres against the even ones, from the LO edges at the banks (half the difference of the even-to-odd and odd-to-even mean spacings, rising and falling).
     - rx315/edges.py and its tests.
   * - G6
     - At fast_cold the clock line couples through an open transmission gate and pushes winb to -0.27 V and win to 2.14 V.
     - degrades margin
     - The pass-gate nfet was halved to 6 um, which takes coupling off win. A wider nand stack, a keeper on winb and a separate inverter for the pfet gate were tried, and each cost a window margin below 50 ps.
     - row gate_oxide (phases at every corner, nominal): 2.055 V at fast_cold against 1.98 V (2.083 V before), so the row is open in signoff/pending.

Review of the drawn generator
-----------------------------

The drawn generator was reviewed from the landed receiver, with one phases run at slow_cold and a DC deck of one switch at each corner. The cases below belong to the generator and the banks.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - Even pulses last the clk high time and odd pulses the clk low time, so a clk duty error is a (-1)^k pattern of pulse widths, which the combiner turns straight into third and fifth harmonic residue. At the width that conducts (256 ps at slow_cold) a 4.5 ps even/odd width difference alone gives HR3 = 42.8 dB, and a model that draws width as per-path gain noise reads about 6 dB high.
     - blocks rows hr3, hr5
     - The model takes each path's rising and falling edge at the turn-on level and the signed gains, and computes each harmonic's coefficient from them (rx315/model.py). The hr bench fits the even/odd centre and width terms with their means and sigmas and draws them on their own.
     - tests/test_model.py (alternating +-1 ps and +-2 ps centres give 46.3 and 40.4 dB, a 4.5 ps width difference at 256 ps gives 42.8 dB); hr at slow_cold and slow_hot, 2 samples each (rows hr3 and hr5); make hr_check, recorded in the design notes (Model, Transistor HR check).
   * - H2
     - At slow_cold LO0 rose in 137 ps and fell in 55 ps, the turn-on level is 1.32 V of 1.62 V, and no switch of either bank conducted for 35.4% of every LO period.
     - degrades margin
     - The third stage's pull-up was doubled and its pull-down halved, with the third aligner's nfets and the pass-gate nfet halved and the latch clock pfets widened to keep the windows clear.
     - row no_conduction (phases at slow_cold, nominal): 17.5%; design notes, Conducting pulse and gate oxide.
   * - H3
     - The comment beside the switches put R_on near 40 ohm at slow_cold.
     - cosmetic
     - The comment gives R_on at each corner from a DC deck of one switch with its source at VCM, its gate at VDD and 1 mV across it.
     - spice/rx_npath.spice (56.1 ohm at tt, 76.7 at slow_cold, 101.0 at slow_hot, 26.6 at fast_cold).
   * - H4
     - With the plan's factors the model's gain read 27.0 to 27.3 dB at tt against 25.35 dB on transistors, 1.6 to 2.0 dB high.
     - blocks model_agreement
     - The model solves the mixer with each switch's time-varying conductance from the generator's own LO waveforms (0.60 dB at tt, 1.47 dB at slow_cold) and carries the combiner's finite loop gain (0.40 to 0.62 dB).
     - model bench at every corner (row model_agreement); design notes, Model.
   * - H5
     - The model, hr and flow benches at the plan's estimates took CI to about 244 CPU minutes, over 30 minutes on 8 cores and over 120 minutes on 2.
     - blocks landing
     - Testmode clocks the receiver for 300 ns instead of 400 ns. The model bench stops its copy of the rx deck at 300 ns, with the fit over 100 to 300 ns. The phases rows share their runs at slow_cold. The hr bench starts its generators from a known counter state and analyses one LO period.
     - the CPU minutes of the whole CI run, in the design notes (Run times): 312.8 CPU minutes and 48 minutes on 8 cores in the CI run of c22fed5, over the aim, then 136.5 CPU minutes and 21.5 minutes in the CI run of 79b3ff6, with the receiver configuration simulating the drawn generator's extraction with its parallel fingers merged (layout/fingers.py, tests/test_fingers.py).

Review of the model landing
---------------------------

The model, the hr and model benches, their decks and the design notes were reviewed after the model landed, with the model's own functions run on synthetic instances and on the edge records of an hr run, a fresh clone, and transistor HR on I and Q in seven mismatch samples at slow_cold and slow_hot. Each case below was accepted.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - In a fresh clone `make sim` stopped after 6 s because no target built the layout that the receiver benches simulate. After `make layout` it ran 13.5 minutes on one core and printed nothing meanwhile.
     - blocks the first use
     - Every bench target, hr_check and the review copies build the layout and the merged extraction they simulate. Each long step prints what it runs and about how long it takes before it starts.
     - a fresh clone of 9ef2394 with an empty HOME, `make sim` first (6 min 55 s, the rx figures of the CI run), and `make check` first in the fresh clone of the CI run; design notes, Run times
   * - J2
     - The hr bench fitted the I side of the combiner only and the model drew I only, while transistor HR was worse on Q in several samples (HR3 41.4 dB on Q against 48.8 dB on I at slow_cold).
     - blocks rows hr3, hr5
     - The combiner deck reads all four summing nodes and fits each output's weights. A trial draws one set of edges and path gains for both outputs and each output's own weights, and the rows take the worse output. The hr_nominal rows take the worse output as well.
     - tests/test_model.py (a Q weight of 0.75 gives its arithmetic 18.79 dB on Q and leaves I clean, I and Q share the edges but not the weights) and tests/test_hr_bench.py (the worse output picked in both orders, Q weights from the deck's currents); hr in the CI run of 9ef2394, HR3 on I and Q 43.99 and 43.74 dB (slow_cold sample 1), 44.00 and 43.98 (sample 2), 46.92 and 46.15 (slow_hot sample 1), 46.67 and 46.78 (sample 2), HR5 at least 48.59 dB; make hr_check on both outputs (design notes, Transistor HR check)
   * - J3
     - The hr rows drew the sigmas fitted to 12 instances as exact and took the instances' mean as systematic. On synthetic instances the bench's fit printed 40.0 to 44.6 dB for a true 42.2 dB in 80% of fits.
     - degrades margin, row can read met wrongly
     - A mismatch-free instance of each block at the same corner, in the same run, gives the nominal part, and the sigmas are taken about the instances' own mean. Each trial draws every sigma from its fit's spread, sigma sqrt(nu / chi2_nu), with nu the degrees of freedom of its fit, and the plain percentile is printed beside the row's.
     - tests/test_hr_bench.py (30 synthetic parts of known sigmas, true 5th percentile of HR3 42.0 dB: the printed figure reads above it in at most a fifth of fits, 8% of 60 fits in a scratch run, against 23% without the fit's spread) and tests/test_model.py (the drawn sigma follows its sampling distribution); hr in the CI run of 9ef2394, rows hr3 and hr5 at 43.74 and 48.59 dB at worst, against 44.11 and 48.57 dB for the plain percentiles of the same trials
   * - J4
     - The noise estimate left out the combiner, which follows the translational loop with a gain of about 2. Its .noise at tt gives 64.2 nV/sqrt(Hz) at the I output against about 8.7 nV/sqrt(Hz) from the source.
     - blocks the stretch row
     - The model bench runs .noise on the combiner deck (rx_hrc, both op-amps and the output load) at each corner and refers the output density of I and of Q to the source through the conversion gain at a matched input. The main switches and the feedback switches are counted too, each share is printed, and nf_est_db is the worse output's estimate.
     - model bench at every corner (nf_est_i_db, nf_est_q_db, each group's share and density at the I output, combiner_noise_i_nv and combiner_noise_q_nv); CI run of 9ef2394: nf_est_db 17.28, 15.93, 19.65 and 15.91 dB at tt, slow_cold, slow_hot and fast_cold, the combiner 93 to 94% of the noise factor above 1 (design notes, Noise figure estimate)
   * - J5
     - The noise referral took the input admittance of rx_lna alone, without the feedback bank's shunt.
     - minor
     - The model solves the feedback branch (Cf, the bank's conduction waveforms, RF and its caps with the TIA outputs held) over the LO harmonics and adds its admittance and the RFIN wire estimate to y11.
     - tests/test_gain.py (ideal pulses give R_on + 0.1187 Z_BB within 1 ohm); model bench (zfb_ohm 239 ohm at tt, 282 ohm at slow_cold)

Review of the sequencer and datasheet landing
---------------------------------------------

The sequencer, its flow, the model's production command, the noise estimate and the noise budget were reviewed after the datasheet landed, with the model's functions run on the example part, the desense bench at slow_cold and the model bench at slow_hot with R2 and RF scaled, and the TIA deck with a noiseless source resistance at its inputs. No fault was found in the sequencer or the flow. K4 comes from transistor HR runs of twelve parts at the slow corners. Each case below was accepted.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The production command prints HR3 and HR5 from the part's test-mode gains and the generator's characterised edges, which are the same for every part, because test mode stops the clock. With the example part's gains, a 7.2 ps even/odd width difference gives HR3 of 43.6 dB and, with a 1.4% gain error on path 0 as well, 40.3 dB, while the command prints 61.96 dB.
     - a datasheet figure is untrue
     - Open. The command is to print the part's 5th percentile over the generator's characterised random timing at the slow corner, with its gains held, beside the figure at nominal edges, and the datasheet is to say what the tester screens.
     - not yet covered, listed in signoff/pending (review_production_hr)
   * - K2
     - Gain A ahead of the combiner, with R2 and RF scaled by A and the combiner as it was, made the -20 dBm blocker at 20 MHz clip: desense at slow_cold read 0.808, 0.861 and 1.413 dB for A = 1, 2 and 4, with the TIA outputs within 32 mV of ground and IOUT within 10 mV at A = 4.
     - the noise recipe breaks the desense row and supply_power
     - The TIA gain is 2.5 times the first cut's and the combiner's feedback is 7 units against 12, so the I output swings about as far as the TIA outputs while the combiner's noise counts about a sixth as much. With the first cut's combiner gain cut by the same factor, a TIA gain of 3 read 0.820 dB at slow_cold with the TIA outputs down to 0.124 V, so the clipping of K2 was at the I output. The combiner's 200 ohm units then asked more current than the class-A output stages had (2.95 dB at slow_cold with the combiner amplifiers at 10 uA), and a class-AB drive of the pull-ups carries the peaks. A TIA gain of 3 was dropped for 2.5 because it left test_path_gains at 0.110 dB in one sample.
     - desense at slow_cold on every candidate (design notes, Noise figure estimate, Lower noise): 0.795 and 0.820 dB at TIA gains of 2.5 and 3 with the combiner's gain cut, 2.95 dB in class A; CI run of f90ea76: desense_db 0.966 dB at slow_cold and 0.135 dB at tt, with the TIA outputs down to 0.137 V and the I outputs to 0.158 V under the blocker (scratch run of the same netlists)
   * - K3
     - The noise budget was set at tt alone, while slow_hot binds. There the source gives 8.0 nV/sqrt(Hz) at the I output and the transconductor alone 11.4 nV/sqrt(Hz). The TIA deck loaded each input with its hold cap alone, and a 4.6 kohm source at each input raises the TIA's output noise 1.44 times, so the TIA share read low.
     - the 7 dB target is not reachable by the plan's own means
     - The budget is set at every corner, and slow_hot binds: shares of at most 1.4 for the transconductor and switches, 1.3 for the TIAs and 1.3 for the combiner. The model solves the mixer's baseband source impedance from its periodic circuit and loads each input of the TIA deck with it as a noiseless resistor (2.5 to 3.1 kohm by corner). The transconductor's G_m at slow_hot rose from 31.4 to 39.9 mS through wider devices and 20% more tail current, paid by the class-AB output stages.
     - tests/test_gain.py (ideal pulses give 8 (R_on + r_o) at the baseband node); model bench at every corner, each share printed: with the source on the first cut's TIA deck the TIA share rose from 2.25 to 3.98 at tt and from 3.79 to 6.08 at slow_hot (scratch run); CI run of f90ea76: nf_est_db 4.94, 3.76, 6.87 and 3.84 dB at tt, slow_cold, slow_hot and fast_cold, with shares of 1.39, 0.39 and 2.06 for the transconductor, TIAs and combiner at slow_hot, the combiner over its own budget and the total within 7 dB (design notes, Lower noise)
   * - K4
     - Transistor HR of twelve parts at slow_cold and slow_hot puts five below the hr rows' model 5th percentile of HR3 at their corner and five below that of HR5. One part (seed 11, sample 1, slow_cold) reads HR3 of 38.0 dB on Q against 52 to 55 dB on I, with its odd pulses 6.3 ps wider than its even ones, and the model fed its own edges reads I as the worse output.
     - the product's main figure does not hold on transistors with margin
     - Open. The worst parts are to be split by block until the Q-side mechanism is named, the mechanism put into the model, and the even/odd width brought within its budget.
     - not yet covered, listed in signoff/pending (review_transistor_parts)
   * - K5
     - The receiver's baseband fell 3.23 dB from 1.25 to 10 MHz at slow_hot, under the 10 MHz specified.
     - a binding figure missed
     - C2 and CF 20% smaller in area.
     - bandwidth bench, row baseband_bandwidth, every corner
