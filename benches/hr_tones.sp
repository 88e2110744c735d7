rx315 receiver, run mode, one tone at ftone for the transistor HR check
.include spice/rx315.spice
.include spice/rx_amp.spice
.include benches/rx_seq.inc
.options klu
.param fclk=1.26e9
.param tedge=50p
.param ftone=320e6

* the elements up to xdut stand in the order of the testmode deck, so that a
* mismatch sample draws the same devices in both decks

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd ibias 20u

* clock, complementary, 50 ohm source
Vckp ckp_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Vckn ckn_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Rckp ckp_s clkp 50
Rckn ckn_s clkn 50

* -40 dBm available from 50 ohm, on at 50 ns, dc block
Vrf rf_s 0 sin(0 6.325m {ftone} 50n)
Rrf rf_s rf_r 50
Cdc rf_r rf_m 100p
Vmeas rf_m rfin 0

* sequencer idle in run mode
Vrst rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 2n 0 2.05n {vdd})
Vten test_en 0 0
Vstb tstrobe 0 0
Xseq tstrobe test_en rst_n tmode tclk lorst path0 path1 path2 rx_seq_cosim

Xdut rfin clkp clkn tmode tclk lorst ibias ioutp ioutn qoutp qoutn vdd 0 rx315
.ic v(xdut.m)={0.3*vdd} v(xdut.fb)={0.3*vdd}

* next stage, 20 kohm differential and 1 pF per pin
Rli ioutp ioutn 20k
Rlq qoutp qoutn 20k
Clip ioutp 0 1p
Clin ioutn 0 1p
Clqp qoutp 0 1p
Clqn qoutn 0 1p

* one switch finger for the turn-on level, as in the phases bench
vcmref vcmref 0 {0.3*vdd}
vgon gon 0 pwl(0 0 100n 0.6 400n 2)
vdon don vcmref 50m
xon don gon vcmref 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
save v(rfin) i(vmeas) v(ioutp) v(ioutn) v(qoutp) v(qoutn) i(vdd) v(vdd) v(gon) i(vdon)
save v(xdut.lom0) v(xdut.lom1) v(xdut.lom2) v(xdut.lom3) v(xdut.lom4) v(xdut.lom5) v(xdut.lom6) v(xdut.lom7)
set xtrtol=7
tran 20p 400n
linearize
let iin = i(vmeas)
let idd = -i(vdd)
let vsup = v(vdd)
let idon = -i(vdon)
meas tran von find v(gon) when idon=2u
echo "turn_on_v = $&von"
let turn_on = 0*time + von
let lom0 = v(xdut.lom0)
let lom1 = v(xdut.lom1)
let lom2 = v(xdut.lom2)
let lom3 = v(xdut.lom3)
let lom4 = v(xdut.lom4)
let lom5 = v(xdut.lom5)
let lom6 = v(xdut.lom6)
let lom7 = v(xdut.lom7)
set wr_singlescale
set wr_vecnames
wrdata hr_tones.dat rfin iin ioutp ioutn qoutp qoutn idd vsup turn_on lom0 lom1 lom2 lom3 lom4 lom5 lom6 lom7
.endc

.end
