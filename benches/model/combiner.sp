model combiner: rx_hrc with both output amplifiers and the output load, gain from D0 to I and output noise of I and Q at 5 MHz
.include spice/rx315.spice
.include spice/rx_amp.spice

vdd vdd 0 {vdd}
iref vdd ibias 20u
xbias ibias vcm ib_lna ib_t0 ib_t1 ib_t2 ib_t3 ib_c0 ib_c1 vdd 0 rx_bias

* the TIA outputs stand as sources at the baseband level, path pair 0 driven
vfix fix 0 {0.3*vdd}
vd0p d0p fix dc 0 ac 0.5
vd0n d0n fix dc 0 ac 0.5 180
xhrc d0p d0n fix fix fix fix fix fix sip sin sqp sqn ioutp ioutn qoutp qoutn 0 rx_hrc
xampi sip sin ioutp ioutn vcm ib_c0 vdd 0 rx_amp
xampq sqp sqn qoutp qoutn vcm ib_c1 vdd 0 rx_amp

* next stage, 20 kohm differential and 1 pF per pin
rli ioutp ioutn 20k
rlq qoutp qoutn 20k
clip ioutp 0 1p
clin ioutn 0 1p
clqp qoutp 0 1p
clqn qoutn 0 1p

.control
ac lin 1 5e6 5e6
let gain = abs(v(ioutp) - v(ioutn))
echo "combiner_gain = $&gain"

* output noise with the d inputs held by their sources
* keep the default sparse solver, klu breaks .noise
noise v(ioutp, ioutn) vd0p lin 1 5e6 5e6
let density = mean(onoise_spectrum)
echo "combiner_noise_i = $&density"
noise v(qoutp, qoutn) vd0p lin 1 5e6 5e6
let density = mean(onoise_spectrum)
echo "combiner_noise_q = $&density"
.endc

.end
