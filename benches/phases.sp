phases: eight-phase generator into both switch banks through the lo route
.include spice/rx315.spice
.include spice/rx_npath.spice

.param fclk=1.26e9
.param tper={1/fclk}
.param tedge=50p
.param dutyp=0.5
.param skewn=0
* reset released at trel clock periods, while clkp is low unless trel says otherwise
.param trel=4.75

.include benches/lo_fixture.inc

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
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
* a 10 ps largest step moved the nominal slow_cold figures by at most 0.3 ps
* against 5 ps, at both clock rates, and takes about a third less time
tran 1p 20n 8n 10p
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
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
.endc

.end
