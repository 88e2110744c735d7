model passives: R2, RF, C2, CF, Cc and the feedback cap as the kit's devices at the corner, and their noise
.include spice/rx315.spice

vdd vdd 0 {vdd}
vcm vcm 0 {0.3*vdd}

* resistors fed by an ac current, far end at vcm as in the receiver
ir2 vcm r2 dc 0 ac 1
xr2 r2 vcm 0 sky130_fd_pr__res_high_po w=2.85 l=31.67
irf vcm rf dc 0 ac 1
xrf rf vcm 0 sky130_fd_pr__res_high_po w=2.85 l=34.95

* capacitors driven from an ac source
vc2 c2 vcm dc 0 ac 1
xc2 c2 vcm sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
vcc cc vcm dc 0 ac 1
xcc cc vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71
vcf cf vcm dc 0 ac 1
xcf cf vcm sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
vcfeed cfeed vcm dc 0 ac 1
xcfeed cfeed vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71

.control
ac lin 1 5e6 5e6
let r2 = real(v(r2))
let rf = real(v(rf))
let c2 = -imag(i(vc2))/(2*pi*5e6)
let cc = -imag(i(vcc))/(2*pi*5e6)
let cf = -imag(i(vcf))/(2*pi*5e6)
let cfeed = -imag(i(vcfeed))/(2*pi*5e6)
echo "r2_ohm = $&r2"
echo "rf_ohm = $&rf"
echo "c2_f = $&c2"
echo "cc_f = $&cc"
echo "cf_f = $&cf"
echo "cfeed_f = $&cfeed"

* poly resistors must make thermal noise, 4kTR
noise v(r2) ir2 lin 1 5e6 5e6
let density = mean(onoise_spectrum)
echo "r2_noise = $&density"
noise v(rf) irf lin 1 5e6 5e6
let density = mean(onoise_spectrum)
echo "rf_noise = $&density"
.endc

.end
