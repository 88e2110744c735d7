rx315 receiver, run mode, baseband response 1.25 and 10 MHz from the LO
.include spice/rx315.spice
.include spice/rx_amp.spice
.include benches/rx_seq.inc
.options klu
.param fclk=1.26e9
.param tedge=50p

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 20u

* clock, complementary, 50 ohm source
Vckp ckp_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckn ckn_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Rckp ckp_s clkp 50
Rckn ckn_s clkn 50

* two -40 dBm tones from 50 ohm at 316.25 and 325 MHz, on at 50 ns, dc block
* both tones and both baseband frequencies are whole multiples of 1.25 MHz,
* so each single-tone fit over 800 ns is blind to the other tone
Vlow rf_s rf_h sin(0 6.325m 316.25e6 50n)
Vhigh rf_h 0 sin(0 6.325m 325e6 50n)
Rrf rf_s rf_r 50
Cdc rf_r rf_m 100p
Vmeas rf_m rfin 0

* sequencer idle in run mode
* reset starts high and falls, because Icarus misses a reset already low at time zero
Vrst rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 2n 0 2.05n {vdd})
Vten test_en 0 0
Vstb tstrobe 0 0
Xseq tstrobe test_en rst_n tmode tclk lorst path0 path1 path2 rx_seq_cosim

Xdut rfin clkp clkn tmode tclk lorst ibias ioutp ioutn qoutp qoutn vdd 0 rx315
* both bank common nodes start at the baseband level, whatever state the
* generator's latches start in
.ic v(xdut.m)={0.3*vdd} v(xdut.fb)={0.3*vdd}

* next stage, 20 kohm differential and 1 pF per pin
Rli ioutp ioutn 20k
Rlq qoutp qoutn 20k
Clip ioutp 0 1p
Clin ioutn 0 1p
Clqp qoutp 0 1p
Clqn qoutn 0 1p

.control
save v(rfin) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
* keep trtol at its default of 7, because ngspice lowers it to 1 for the sequencer's
* code models, which doubles the time points of the whole receiver
set xtrtol=7
tran 20p 1u
linearize
set wr_singlescale
set wr_vecnames
wrdata bandwidth.dat rfin ioutp ioutn qoutp qoutn
.endc

.end
