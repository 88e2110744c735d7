rx315 test mode, running and held path gains
.include spice/rx315.spice
.include spice/rx_amp.spice
.include benches/rx_seq.inc
.options klu
.param fclk=1.26e9
.param tedge=50p

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 20u

* clock for 300 ns (378 cycles), then held with CLKP low
Vckp ckp_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk} 378)
Vckn ckn_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk} 378)
Rckp ckp_s clkp 50
Rckn ckn_s clkn 50

* 320 MHz while running, 5 MHz once the clock stops, -40 dBm available
* both tones pass through zero at 300 ns, so the switch-over is smooth
Brf rf_s 0 v = (time < 300n) ? 6.325m*sin(2*pi*320e6*time) : 6.325m*sin(2*pi*5e6*(time-300n))
Rrf rf_s rf_r 50
Cdc rf_r rf_m 100p
Vmeas rf_m rfin 0

* sequencer: reset once at the start only, two test sessions
* strobes 800 ns apart, because the self-bias of RFIN behind the dc block recovers
* with about 0.26 us after the all-off entry step and would bias the first dwells
* reset starts high and falls, because Icarus misses a reset already low at time zero
Vrst rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 2n 0 2.05n {vdd})
Vten test_en 0 pwl(0 0
+ 350.000n 0
+ 350.100n {vdd}
+ 6850.000n {vdd}
+ 6850.100n 0
+ 9150.000n 0
+ 9150.100n {vdd}
+ 15650.000n {vdd}
+ 15650.100n 0)
* the last strobe, at 16.4 us, ends the second session, and the record stops 100 ns later
Vstb tstrobe 0 pulse(0 {vdd} 400n 0.1n 0.1n 4.9n 800n 21)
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
save v(xdut.bb0) v(xdut.bb1) v(xdut.bb2) v(xdut.bb3) v(xdut.bb4) v(xdut.bb5) v(xdut.bb6) v(xdut.bb7)
save v(xdut.o0p) v(xdut.o0n) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
save v(path0) v(path1) v(path2) v(tstrobe) v(test_en) v(tmode)
* trtol stays at the 1 that ngspice sets for the sequencer's code models, unlike rx and
* desense, because the running gain of each path under mismatch moves by up to 0.08 dB at 7
* steps up to 2 ns, which the solver takes only while the clock is stopped,
* and the record keeps its 0.5 ns grid
tran 0.5n 16500n 0 2n
linearize
let iin = i(vmeas)
let idd = -i(vdd)
let vsup = v(vdd)
let bb0 = v(xdut.bb0)
let bb1 = v(xdut.bb1)
let bb2 = v(xdut.bb2)
let bb3 = v(xdut.bb3)
let bb4 = v(xdut.bb4)
let bb5 = v(xdut.bb5)
let bb6 = v(xdut.bb6)
let bb7 = v(xdut.bb7)
let o0p = v(xdut.o0p)
let o0n = v(xdut.o0n)
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
let o3p = v(xdut.o3p)
let o3n = v(xdut.o3n)
let lo0 = v(xdut.lo0)
let lo1 = v(xdut.lo1)
let lo2 = v(xdut.lo2)
let lo3 = v(xdut.lo3)
let lo4 = v(xdut.lo4)
let lo5 = v(xdut.lo5)
let lo6 = v(xdut.lo6)
let lo7 = v(xdut.lo7)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat rfin iin ioutp ioutn qoutp qoutn idd vsup bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 o0p o0n o1p o1n o2p o2n o3p o3n lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 path0 path1 path2 tstrobe test_en tmode
.endc

.end
