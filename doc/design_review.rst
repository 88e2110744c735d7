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
     - testmode at tt, 3 mismatch samples (rx315/testmode_figures.py), where the row is still unmet and listed in signoff/pending; the patched copies that rotate PATH by four or raise one R2 by 2% are not built yet and are listed as pending.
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
     - rx.overshoot_pct at every corner; the copy with the TIA Miller cap tripled is not built yet (pending).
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
     - the model and its agreement row are not built yet (pending).
   * - T1
     - The entry strobe did not restore TCLK. After a nine-strobe session TCLK is low, so a second session without reset holds an odd gate while PATH reads 0, and every later gain is stored under the wrong index. One session with a check of only one gate high cannot show it.
     - blocks a row
     - The entry strobe sets TCLK to 1 and PATH to 0. The testmode bench runs a second session without reset and counts every dwell whose high gate is not LO[PATH].
     - rtl/rx_seq.sv; testmode row testmode_path_mismatches.
   * - T2
     - The magnitude |I + jQ| merges two independent weights. A D1-to-I weight 8.3% low reads only 4.1% low in magnitude, so a model applying it to D1 predicts HR3 = 38.3 dB where the true I output gives 32.1 dB.
     - blocks a row
     - The tester records the signed I and Q gains of each held path. The model uses them separately, and the magnitude stays for the path-gain row.
     - testmode prints gain_i_k and gain_q_k; their use in the HR model is not built yet (pending).
