stages: delay of each stage of the eight-phase generator, for its mismatch split
.include spice/rx315.spice
.include spice/rx_npath.spice

.param fclk=1.26e9
.param tper={1/fclk}
.param tedge=50p
.param dutyp=0.5
.param skewn=0
* reset released at trel clock periods, while clkp is low unless trel says otherwise
.param trel=4.75
.csparam tper={1/fclk}

.include benches/lo_fixture.inc

.control
save vdd clkp clkn xlo.p1 xlo.n1 xlo.p2 xlo.n2 xlo.clk xlo.clkb lom0 lom1 lom2 lom3 lom4 lom5 lom6 lom7
tran 1p 13n 0 5p
meas tran vmid avg v(vdd) from=10n to=12n
let half = 0.5*vmid

* one clkp rise at 11 clock periods, then every stage edge that follows it
let tfrom = 10.9*tper
meas tran t_clkp when v(clkp)=half rise=1 td=$&tfrom
meas tran t_clkn when v(clkn)=half fall=1 td=$&tfrom
meas tran t_p1 when v(xlo.p1)=half fall=1 td=$&tfrom
meas tran t_n1 when v(xlo.n1)=half rise=1 td=$&tfrom
meas tran t_p2 when v(xlo.p2)=half rise=1 td=$&tfrom
meas tran t_n2 when v(xlo.n2)=half fall=1 td=$&tfrom
meas tran t_clkb when v(xlo.clkb)=half fall=1 td=$&tfrom
meas tran t_clk when v(xlo.clk)=half rise=1 td=$&tfrom
meas tran t_clkb_rise when v(xlo.clkb)=half rise=1 td=$&t_clk
meas tran t_clk_fall when v(xlo.clk)=half fall=1 td=$&t_clk
meas tran t_clkb_fall when v(xlo.clkb)=half fall=1 td=$&t_clkb_rise
let receiver_p = (t_p1 - t_clkp)*1e12
let receiver_n = (t_n1 - t_clkn)*1e12
let stage2_p = (t_p2 - t_p1)*1e12
let stage2_n = (t_n2 - t_n1)*1e12
let stage3_p = (t_clkb - t_p2)*1e12
let stage3_n = (t_clk - t_n2)*1e12
* skew of the clkb pulse centre against the clk pulse centre, and clk's high time error
let clock_skew = (t_clkb_rise + t_clkb_fall - t_clk - t_clk_fall)*0.5e12 - 0.5e12*tper
let clk_width = (t_clk_fall - t_clk)*1e12 - 0.5e12*tper
echo "receiver_p_ps = $&receiver_p"
echo "receiver_n_ps = $&receiver_n"
echo "stage2_p_ps = $&stage2_p"
echo "stage2_n_ps = $&stage2_n"
echo "stage3_p_ps = $&stage3_p"
echo "stage3_n_ps = $&stage3_n"
echo "clock_skew_ps = $&clock_skew"
echo "clk_width_error_ps = $&clk_width"

* each pulse tile: from the clock line edge to the lo edge at the main bank
meas tran t_lo0 when v(lom0)=half rise=1 td=$&tfrom
let tpre0 = t_lo0 - 250e-12
meas tran t_line0 when v(xlo.clk)=half rise=1 td=$&tpre0
let gate0 = (t_lo0 - t_line0)*1e12
echo "gate_0_ps = $&gate0"
meas tran t_lo1 when v(lom1)=half rise=1 td=$&tfrom
let tpre1 = t_lo1 - 250e-12
meas tran t_line1 when v(xlo.clkb)=half rise=1 td=$&tpre1
let gate1 = (t_lo1 - t_line1)*1e12
echo "gate_1_ps = $&gate1"
meas tran t_lo2 when v(lom2)=half rise=1 td=$&tfrom
let tpre2 = t_lo2 - 250e-12
meas tran t_line2 when v(xlo.clk)=half rise=1 td=$&tpre2
let gate2 = (t_lo2 - t_line2)*1e12
echo "gate_2_ps = $&gate2"
meas tran t_lo3 when v(lom3)=half rise=1 td=$&tfrom
let tpre3 = t_lo3 - 250e-12
meas tran t_line3 when v(xlo.clkb)=half rise=1 td=$&tpre3
let gate3 = (t_lo3 - t_line3)*1e12
echo "gate_3_ps = $&gate3"
meas tran t_lo4 when v(lom4)=half rise=1 td=$&tfrom
let tpre4 = t_lo4 - 250e-12
meas tran t_line4 when v(xlo.clk)=half rise=1 td=$&tpre4
let gate4 = (t_lo4 - t_line4)*1e12
echo "gate_4_ps = $&gate4"
meas tran t_lo5 when v(lom5)=half rise=1 td=$&tfrom
let tpre5 = t_lo5 - 250e-12
meas tran t_line5 when v(xlo.clkb)=half rise=1 td=$&tpre5
let gate5 = (t_lo5 - t_line5)*1e12
echo "gate_5_ps = $&gate5"
meas tran t_lo6 when v(lom6)=half rise=1 td=$&tfrom
let tpre6 = t_lo6 - 250e-12
meas tran t_line6 when v(xlo.clk)=half rise=1 td=$&tpre6
let gate6 = (t_lo6 - t_line6)*1e12
echo "gate_6_ps = $&gate6"
meas tran t_lo7 when v(lom7)=half rise=1 td=$&tfrom
let tpre7 = t_lo7 - 250e-12
meas tran t_line7 when v(xlo.clkb)=half rise=1 td=$&tpre7
let gate7 = (t_lo7 - t_line7)*1e12
echo "gate_7_ps = $&gate7"
.endc

.end
