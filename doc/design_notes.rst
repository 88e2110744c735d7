Design notes
============

These notes keep each design failure met while the receiver was built, with its cause and fix, and the run times that the verification budget depends on. Figures quoted here name the bench and corner that made them.

Transconductor
--------------

The first rx_lna used pfet_01v8 and nfet_01v8 devices under a PMOS tail. At tt it drew 0.63 mA instead of 2.5 mA with the tail in triode (40 mV across it), because the sum of both gate-source voltages at the trip point nearly filled the supply. The core moved to pfet_01v8_lvt (300 um, l = 0.35 um) and nfet_01v8_lvt (100 um, l = 0.18 um), and the tail widened to 1200 um. A DC deck of the block alone then gave 2.5 mA and a G_m of 41 mS at tt and 37 mS at slow_cold, with 0.64 pF of gate capacitance.

The output resistance of the lvt core is about 430 ohm at tt, below the 1 kohm of the plan. It costs conversion gain through the current division between r_o, Cc and the mixer and is left for a later revision.

Input match and gain
--------------------

The first whole-receiver run (rx at tt, R2 = 1 kohm, RF = 2 kohm) gave cg_db = 19.7, s11_db = -8.6, overshoot_pct = 2.6 and power_mw = 19.3. The fitted input impedance was 85 - j38 ohm. The real part was high because the effective transconductance after the current division is well below the device G_m, so RF/R2 was lowered from 2 to 1.1. The gain was 6 dB below the first-order figure 0.487 G_m R2, so R2 was raised to 1.5 kohm with C2 lowered to 7.5 pF (pole still at 14 MHz) and CF resized to keep RF CF = R2 C2. The rx bench at tt then gave cg_db = 23.7, s11_db = -15.2, overshoot_pct = 0.08 and power_mw = 19.3.

Co-simulation
-------------

Icarus misses an active-low reset that is already low when the simulation starts, and every sequencer output then stays unknown (driven at VDD/2 by the bridge). Every bench therefore starts RST_N high and pulls it low within the first nanosecond.

An adc_bridge with a band between in_low and in_high reads a slow edge as 0, unknown, 1, and the sequencer was clocked twice on one strobe. The bridge now has one threshold at VDD/2.

A second transient analysis in one ngspice run leaves the Icarus outputs at 0, and reset does not restore them. The start-up check is therefore two benches, startup (supply ramp) and startup_hot (every op-amp output started at VDD).

The d_cosim instance roughly doubles the number of transient time points of the receiver (5088 against 2824 over 40 ns at tt, with 1191 rejected points against 86), whatever the bridge delays or the Verilog time precision. The cost was accepted, because every whole-receiver bench must run the sequencer. KLU is used in every transient deck, which saves about a quarter of the time.

Phase generator
---------------

Even pulses came out 40 ps narrower than odd ones, because with TCLK low the two pull-ups of the run/test mux differed. Both test clocks are now gated low in run mode.

The edge error was still 1.0 ps at slow_hot and 1.7357 GHz, because the two test-clock gates held their outputs through one and through two pull-down devices, so the mux coupled differently into CLK and CLKB. The two gates are now identical AND gates in the same output state.

The window delay was 187 ps at tt, too long for 1.7357 GHz at slow_cold. The latches were clocked from the AND-gate clock through a local inverter and the window was a NOR with a slow stacked pull-up. The latch pass gates are now clocked one to two stages ahead of the AND-gate clock, and the window is a NAND and an inverter.

The worst window margin was 57 ps at fast_cold, with opening and closing unbalanced. A skewed window gate (minimum NAND pull-down and inverter) brought it to 65 ps.

With mismatch the generator misses the edge-error limit. The 30 schematic samples at slow_cold of the CI run gave edge_error_ps of 9.1 to 41.5 ps against 8 ps, and even_odd_skew_ps up to 6.3 ps. The CLK and CLKB high times differ by 11 to 18 ps from the first gate of the clock path, the even/odd skew spreads with about 2.4 ps sigma (from the first four samples) against a budget of 0.5 ps, and the eight pulse widths spread from 414 to 455 ps. Upsizing alone would gain about 1.7 times, so the fix needs a change of structure in the clock path and the pulse gates.

While LORST is high both inputs of the weak aligner pair are held high, so the pair fights the chain and draws a small static current. It does not happen in run or test mode.

Test mode
---------

The first testmode run at tt (strobes 300 ns apart) gave path_gain_error_db = 0.20, with path 0 reading 2.6% high in both sessions and path 1 about 0.4% high, while the running gains agreed within 0.02%. Path 0 is the first dwell after the entry step holds every switch off. During that step the self-bias of RFIN behind the DC block is disturbed through Cf, and it recovers with about 0.26 us, which leaked into the 5 MHz fit of the next dwells. The strobes are now 800 ns apart, so each fit starts 600 ns after its strobe. The nominal testmode run at tt then gave path_gain_error_db = 0.013 with no mismatched or missing dwell. The three mismatch samples of the CI run then gave 0.096, 0.279 and 0.163 dB. The running gain of a path carries its own LO pulse width, which a held path cannot show, and the pulse widths spread by several percent under mismatch. A rough check against the mean gate voltage of each LO line over 200 to 400 ns (a proxy for pulse area at the 0.5 ns step of the record) correlated with the errors in sample 2 (0.77) but not in sample 3 (0.04), so the cause is not settled.

Baseband amplifiers
-------------------

The lvt input pair at l = 0.35 um had an intrinsic gain near 7, which gave a TIA loop gain of 13. The pair moved to l = 0.5 um and 128 um.

At slow_hot the first-stage output nodes sat at 0.82 V and left the pair at the edge of triode. The output stage moved to lvt NMOS at twice the width, which brought those nodes to about 0.68 V.

The diode node of the CM loop made a pole near 130 MHz and the CM phase margin was 60 deg. The error-amplifier tail was doubled to 80 uA with a 1:5 mirror, for about 68 deg.

The first loop crossed over at 45 MHz. The Miller capacitor was cut from 2 pF to 1 pF, for 124 MHz at 81 deg.

A systematic output CM offset of 25 mV came from the load-to-diode ratio of the CM loop. A first trim had the wrong sign and doubled it, and 20 fingers brought it to about 2 mV at tt.

Run times
---------

The rx bench takes about 15 CPU minutes at tt with KLU and the co-simulated sequencer (400 ns of transient, 16 minutes with the default sparse solver). The testmode bench takes about 12 minutes a sample with its strobes 800 ns apart, and the desense bench about 25 minutes a corner.

The CI run of commit ca408a1 (pytest and `signoff run signoff/rx315.toml` with its fault) took about 33 minutes on 8 cores in a fresh clone, of which the spec check took 1342 s. It ended SIGNOFF FAIL, because test_path_gains missed its limit in two of three mismatch samples and had no pending row yet. With that row listed, the CI run of commit 7c73453 took about 30 minutes and ended SIGNOFF OPEN, with the same figures.

