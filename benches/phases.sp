phases: eight-phase generator into both switch banks

.param fclk=1.26e9
.param tper={1/fclk}

* supplies and bank bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {0.3*vdd}

* complementary clock through 50 ohm, 50 ps edges
vclkp clkp_src 0 pulse(0 {vdd} 0 50p 50p {0.5*tper-50p} {tper})
vclkn clkn_src 0 pulse({vdd} 0 0 50p 50p {0.5*tper-50p} {tper})
rclkp clkp_src clkp 50
rclkn clkn_src clkn 50

* run mode, reset released while clkp is low
vtmode tmode 0 0
vtclk tclk 0 0
vlorst lorst 0 pwl(0 {vdd} {4.75*tper} {vdd} {4.75*tper+50p} 0)

xlo clkp clkn tmode tclk lorst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss rx_lo

* main and feedback banks as gate loads
xmain vcm vcm vcm vcm vcm vcm vcm vcm vcm lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vss rx_npath
xfb vcm vcm vcm vcm vcm vcm vcm vcm vcm lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vss rx_npath

* estimated wire load of each lo line
cw0 lo0 0 30f
cw1 lo1 0 30f
cw2 lo2 0 30f
cw3 lo3 0 30f
cw4 lo4 0 30f
cw5 lo5 0 30f
cw6 lo6 0 30f
cw7 lo7 0 30f

.control
save vdd clkp lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 xlo.clk_and xlo.clkb_and
+ xlo.win0 xlo.win1 xlo.win2 xlo.win3 xlo.win4 xlo.win5 xlo.win6 xlo.win7 i(vdd)
tran 1p 20n 8n 5p
linearize
let power = -mean(i(vdd))*mean(v(vdd))*1e3
echo "lo_power_mw = $&power"
set wr_singlescale
set wr_vecnames
wrdata phases.dat vdd clkp lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 xlo.clk_and xlo.clkb_and xlo.win0 xlo.win1 xlo.win2 xlo.win3 xlo.win4 xlo.win5 xlo.win6 xlo.win7
.endc

.end
