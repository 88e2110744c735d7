phases: eight-phase generator into both switch banks through the lo route
.include spice/rx315.spice
.include spice/rx_npath.spice

.param fclk=1.26e9
.param tper={1/fclk}
.param tedge=50p
.param dutyp=0.5
.param skewn=0

* supplies and bank bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {0.3*vdd}

* complementary clock through 50 ohm, 50 ps edges
* dutyp sets the high share of clkp alone, skewn delays clkn
vclkp clkp_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {dutyp*tper-tedge} {tper})
vclkn clkn_src 0 pulse({vdd} 0 {skewn} {tedge} {tedge} {0.5*tper-tedge} {tper})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* run mode, reset released while clkp is low
vtmode tmode 0 0
vtclk tclk 0 0
vlorst lorst 0 pwl(0 {vdd} {4.75*tper} {vdd} {4.75*tper+50p} 0)

xlo clkp clkn tmode tclk lorst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss rx_lo
xroute lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lom0 lom1 lom2 lom3 lom4 lom5 lom6 lom7
+ lof0 lof1 lof2 lof3 lof4 lof5 lof6 lof7 vss rx_lo_route

* main and feedback banks as gate loads
xmain vcm vcm vcm vcm vcm vcm vcm vcm vcm lom0 lom1 lom2 lom3 lom4 lom5 lom6 lom7 vss rx_npath
xfb vcm vcm vcm vcm vcm vcm vcm vcm vcm lof0 lof1 lof2 lof3 lof4 lof5 lof6 lof7 vss rx_npath

* one finger of a switch for the turn-on level, source at vcm, 50 mV across it
* the gate ramps slowly over the record, so the gate-drain charging current
* is about 6% of the current that defines the level
vgon gon 0 pwl(0 0 8n 0.6 20n 2)
vdon don vcm 50m
xon don gon vcm vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
save vdd gon i(vdon) clkp lom0 lom1 lom2 lom3 lom4 lom5 lom6 lom7 lof0 lof1 lof2 lof3 lof4 lof5 lof6 lof7
+ xlo.clk xlo.clkb xlo.win0 xlo.win1 xlo.win2 xlo.win3 xlo.win4 xlo.win5 xlo.win6 xlo.win7
+ xlo.winb0 xlo.winb1 xlo.winb2 xlo.winb3 xlo.winb4 xlo.winb5 xlo.winb6 xlo.winb7 i(vdd)
tran 1p 20n 8n 5p
linearize
let power = -mean(i(vdd))*mean(v(vdd))*1e3
echo "lo_power_mw = $&power"

* turn-on level: the gate voltage at which the finger carries 0.1 uA W/L
let idon = -i(vdon)
meas tran von find v(gon) when idon=2u
echo "turn_on_v = $&von"
let turn_on = 0*time + von
set wr_singlescale
set wr_vecnames
wrdata phases.dat vdd clkp turn_on lom0 lom1 lom2 lom3 lom4 lom5 lom6 lom7 lof0 lof1 lof2 lof3 lof4 lof5 lof6 lof7
+ xlo.clk xlo.clkb xlo.win0 xlo.win1 xlo.win2 xlo.win3 xlo.win4 xlo.win5 xlo.win6 xlo.win7
+ xlo.winb0 xlo.winb1 xlo.winb2 xlo.winb3 xlo.winb4 xlo.winb5 xlo.winb6 xlo.winb7
.endc

.end
