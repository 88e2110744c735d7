model lna: rx_lna at its operating point, y parameters and output noise current
.include spice/rx315.spice

vdd vdd 0 {vdd}

* gate driven, drain held at ac ground through a 0 V source
* the 1 F fixture caps leave the self-bias alone at dc
iref_a vdd ibias_a 20u
xbias_a ibias_a vcm_a tail_a t0_a t1_a t2_a t3_a c0_a c1_a vdd 0 rx_bias
xlna_a in_a x_a tail_a vdd 0 rx_lna
vin drive_a 0 dc 0 ac 1
cin_a drive_a in_a 1
cout_a x_a short_a 1
vshort short_a 0 0
hsense sense 0 vshort 1

* gate at ac ground, drain driven, with the bottom-plate estimate of Cc at X
iref_b vdd ibias_b 20u
xbias_b ibias_b vcm_b tail_b t0_b t1_b t2_b t3_b c0_b c1_b vdd 0 rx_bias
xlna_b in_b x_b tail_b vdd 0 rx_lna
cin_b in_b 0 1
cbx x_b 0 150f
vx drive_b 0 dc 0 ac 1
cx_b drive_b x_b 1

.control
op
let tail_ma = -i(vdd)*1e3
echo "lna_supply_ma = $&tail_ma"

ac lin 1 320e6 320e6
let y21r = -real(i(vshort))
let y21i = -imag(i(vshort))
let y11r = -real(i(vin))
let y11i = -imag(i(vin))
let y22r = -real(i(vx))
let y22i = -imag(i(vx))
echo "y21 = $&y21r $&y21i"
echo "y11 = $&y11r $&y11i"
echo "y22 = $&y22r $&y22i"

* output noise current density with the drain shorted, at the wanted
* frequency and at 7 f_LO and 9 f_LO, where the 8-path mixer folds it
* keep the default sparse solver, klu breaks .noise
noise v(sense) vin lin 1 320e6 320e6
let density = mean(onoise_spectrum)
echo "noise_1 = $&density"
noise v(sense) vin lin 1 2210e6 2210e6
let density = mean(onoise_spectrum)
echo "noise_7 = $&density"
noise v(sense) vin lin 1 2840e6 2840e6
let density = mean(onoise_spectrum)
echo "noise_9 = $&density"
.endc

.end
