model tia: one TIA with its R2 || C2 pair and receiver loads, transimpedance and output noise at 5 MHz
.include spice/rx315.spice
.include spice/rx_amp.spice

vdd vdd 0 {vdd}
iref vdd ibias 20u
xbias ibias vcm ib_lna ib_t0 ib_t1 ib_t2 ib_t3 ib_c0 ib_c1 vdd 0 rx_bias

xtia bb0 bb4 o0p o0n vcm ib_t0 vdd 0 rx_amp
xr2_0 o0n bb0 0 sky130_fd_pr__res_high_po w=2.85 l=31.67
xc2_0 bb0 o0n sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
xr2_4 o0p bb4 0 sky130_fd_pr__res_high_po w=2.85 l=31.67
xc2_4 bb4 o0p sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52

* hold caps of both banks, switches off
xmain m bb0 vcm vcm vcm bb4 vcm vcm vcm 0 0 0 0 0 0 0 0 0 rx_npath
xfeed fb f0 vcm vcm vcm f4 vcm vcm vcm 0 0 0 0 0 0 0 0 0 rx_npath

* feedback resistors, combiner inputs at their virtual ground, bottom plates
* the summing nodes stand as a stiff source, because the combiner's low-ohm units would
* otherwise drag the bias block's vcm after the outputs and defeat the common-mode loop
vsum sum 0 {0.3*vdd}
xrf_0 o0p f0 0 sky130_fd_pr__res_high_po w=2.85 l=34.95
xcf_0 f0 o0p sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
xrf_4 o0n f4 0 sky130_fd_pr__res_high_po w=2.85 l=34.95
xcf_4 f4 o0n sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
xup o0p sum 0 rx_hrc_12
xun o0n sum 0 rx_hrc_12
cbp o0p 0 68f
cbn o0n 0 68f

* the mixer's baseband source at each input, which the model bench sets from its periodic
* solution; noiseless, because the transconductor's and switches' noise is counted at x
.param rsource=4.6k
rsp bb0 vcm {rsource} noisy=0
rsn bb4 vcm {rsource} noisy=0

* differential baseband current, path 0 in and path 4 out
ip vcm bb0 dc 0 ac 1
in bb4 vcm dc 0 ac 1

.control
ac lin 1 5e6 5e6
let zt = (v(o0p) - v(o0n))/2
let ztr = real(zt)
let zti = imag(zt)
echo "zt = $&ztr $&zti"
noise v(o0p, o0n) ip lin 1 5e6 5e6
let density = mean(onoise_spectrum)
echo "tia_noise = $&density"
.endc

.end
