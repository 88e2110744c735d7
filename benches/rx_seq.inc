* rx_seq run by icarus inside ngspice; make builds build/rx_seq.vvp

* Icarus misses a reset that is already low when it starts, so a bench must
* drive RST_N high at time zero and pull it low within the first nanosecond.
.subckt rx_seq_cosim TSTROBE TEST_EN RST_N TMODE TCLK LORST PATH0 PATH1 PATH2

* pins to logic
* one threshold, because a bridge input between in_low and in_high reads x,
* and a 0 to x to 1 edge clocks the sequencer twice
aseq_in [TSTROBE TEST_EN RST_N] [strobe_d test_en_d rst_n_d] seq_adc
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p

* the shim hands PATH over msb first
aseq [strobe_d test_en_d rst_n_d] [tmode_d tclk_d lorst_d path2_d path1_d path0_d] seq_vlog
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_seq.vvp"] delay=50p

* logic to pins
aseq_out [tmode_d tclk_d lorst_d path0_d path1_d path2_d] [TMODE TCLK LORST PATH0 PATH1 PATH2] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

.ends rx_seq_cosim
