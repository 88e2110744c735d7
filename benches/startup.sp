rx315 start-up from a supply ramp
.include spice/rx315.spice
.include spice/rx_amp.spice
.include benches/rx_seq.inc
.options klu
* supply ramp over 1 us from zero
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd ibias 20u

* clock stopped with CLKP high, so the generator holds path 0
Vckp clkp_s 0 pwl(0 0 1u {vdd})
Rckp clkp_s clkp 50
Rckn clkn 0 50

Rrf rfin_s 0 50
Cdc rfin_s rfin 100p

* reset starts high and falls, because Icarus misses a reset already low at time zero
Vrst rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 1.5u 0 1.501u {vdd})
Vten test_en 0 0
Vstb tstrobe 0 0
Xseq tstrobe test_en rst_n tmode tclk lorst path0 path1 path2 rx_seq_cosim

Xdut rfin clkp clkn tmode tclk lorst ibias ioutp ioutn qoutp qoutn vdd 0 rx315

Rli ioutp ioutn 20k
Rlq qoutp qoutn 20k
Clip ioutp 0 1p
Clin ioutn 0 1p
Clqp qoutp 0 1p
Clqn qoutn 0 1p

.control
save v(rfin) v(xdut.x) v(xdut.vcm) v(xdut.xlna.t) v(xdut.ib_lna) v(xdut.ib_t0) v(xdut.ib_c0)
save v(xdut.o0p) v(xdut.o0n) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
save v(ioutp) v(ioutn) v(qoutp) v(qoutn) v(xdut.bb0) v(xdut.bb4) v(xdut.m) v(xdut.fb)
set wr_singlescale
set wr_vecnames

tran 5n 15u 0 20n
linearize
let vcm = v(xdut.vcm)
let x = v(xdut.x)
let tail = v(xdut.xlna.t)
let iblna = v(xdut.ib_lna)
let ibt0 = v(xdut.ib_t0)
let ibc0 = v(xdut.ib_c0)
let o0p = v(xdut.o0p)
let o0n = v(xdut.o0n)
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
let o3p = v(xdut.o3p)
let o3n = v(xdut.o3n)
let bb0 = v(xdut.bb0)
let bb4 = v(xdut.bb4)
let m = v(xdut.m)
let fb = v(xdut.fb)
wrdata startup_ramp.dat rfin x vcm tail iblna ibt0 ibc0 o0p o0n o1p o1n o2p o2n o3p o3n ioutp ioutn qoutp qoutn bb0 bb4 m fb

.endc

.end
