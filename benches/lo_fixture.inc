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

* run mode, reset released after trel clock periods (4.75: while clkp is low)
vtmode tmode 0 0
vtclk tclk 0 0
vlorst lorst 0 pwl(0 {vdd} {trel*tper} {vdd} {trel*tper+50p} 0)

xlo clkp clkn tmode tclk lorst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss rx_lo
xroute lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lom0 lom1 lom2 lom3 lom4 lom5 lom6 lom7
+ lof0 lof1 lof2 lof3 lof4 lof5 lof6 lof7 vss rx_lo_route

* main and feedback banks as gate loads
xmain vcm vcm vcm vcm vcm vcm vcm vcm vcm lom0 lom1 lom2 lom3 lom4 lom5 lom6 lom7 vss rx_npath
xfb vcm vcm vcm vcm vcm vcm vcm vcm vcm lof0 lof1 lof2 lof3 lof4 lof5 lof6 lof7 vss rx_npath
