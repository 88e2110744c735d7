rx315 receiver, run mode, 320 MHz tone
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

* -40 dBm available from 50 ohm at 320 MHz, on at 50 ns, dc block
Vrf rf_s 0 sin(0 6.325m 320e6 50n)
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
save v(rfin) i(vmeas) v(ioutp) v(ioutn) v(qoutp) v(qoutn) i(vdd) v(vdd)
* keep trtol at its default of 7, because ngspice lowers it to 1 for the sequencer's
* code models, which doubles the time points of the whole receiver
set xtrtol=7
tran 20p 400n
linearize
let iin = i(vmeas)
let idd = -i(vdd)
let vsup = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata rx.dat rfin iin ioutp ioutn qoutp qoutn idd vsup
.endc

.end
