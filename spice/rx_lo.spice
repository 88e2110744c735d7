.subckt lo_inv A Y VDD VSS
* minimum size, for static lines and the aligners
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends lo_inv

.subckt lo_clkpath CKIN RUN TCK TM RST A G H CK VDD VSS
* mux, a = not(ckin.run + tck.tm), stacks at twice the unit width
Xna1 A CKIN na VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xna2 na RUN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb1 A TCK nb VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb2 nb TM VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpa1 pm CKIN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpa2 pm RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpb1 A TCK pm VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpb2 A TM pm VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* reset gate, g = not(a + rst)
* g also opens the latch pass gates, hence the 4 um pull-up stack
Xng1 G A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xng2 G RST VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpg1 pg RST VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xpg2 G A pg VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* h closes the latch pass gates and drives the output stage
Xnh H G VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xph H G VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* output, four pulse nands
Xnc CK H VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
Xpc CK H VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends lo_clkpath

.subckt lo_latch D DB EN ENB RST S SB VDD VSS
* transparent while EN is high, m follows D and mb follows DB
Xnt1 D EN m VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpt1 D ENB m VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnt2 DB EN mb VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpt2 DB ENB mb VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clocked keepers at minimum size, off while transparent
Xnk1 m mb k1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnk2 k1 ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk1 m mb k2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk2 k2 EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnk3 mb m k3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnk4 k3 ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk3 mb m k4 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk4 k4 EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset pulls m low against a keeper, the other keeper then lifts mb
Xnr m RST VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outputs, each loads two window gates and one pass gate
Xns S mb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xps S mb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnsb SB m VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpsb SB m VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lo_latch

.subckt lo_and A B W VDD VSS
* window and, w = a.b
* the minimum nand pull-down and inverter sizes set the window delay, which
* keeps every window edge 65 ps or more from its clock edges at both clock
* rates; resizing any of them moves open_margin_ps and close_margin_ps
Xn1 wn A nx VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn2 nx B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1 wn A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xp2 wn B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xn3 W wn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3 W wn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lo_and

.subckt lo_pulse CK WIN LO VDD VSS
* nand with the clock on the device next to the output, so every pulse edge
* is timed by the clock
Xn1 nd CK nx VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 nx WIN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 nd CK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 nd WIN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch driver, tapered by about four into two bank gates and the wire
* estimate (about 120 fF)
Xn3 d1 nd VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xp3 d1 nd VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.28 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
Xn4 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.8 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76
Xp4 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3.6 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
Xn5 LO d2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
Xp5 LO d2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
.ends lo_pulse

.subckt rx_lo CLKP CLKN TMODE TCLK LORST LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VDD VSS

* mode and reset lines
* test clocks are gated low in run mode by equal gates, so both mux inputs
* see the same pull-down and the two chains stay matched
xrun TMODE run VDD VSS lo_inv
xtm run tm VDD VSS lo_inv
xtclkb TCLK tclkb VDD VSS lo_inv
xtckp TCLK tm tck_p VDD VSS lo_and
xtckn tclkb tm tck_n VDD VSS lo_and
xrstb LORST rstb VDD VSS lo_inv
xrst rstb rst VDD VSS lo_inv

* clock chains of equal depth
xckp CLKP run tck_p tm rst a_p g_p h_p clk_and VDD VSS lo_clkpath
xckn CLKN run tck_n tm rst a_n g_n h_n clkb_and VDD VSS lo_clkpath

* aligners, weak against the chain stages so they only pull the edges together
xalp1 a_p a_n VDD VSS lo_inv
xaln1 a_n a_p VDD VSS lo_inv
xalp2 h_p h_n VDD VSS lo_inv
xaln2 h_n h_p VDD VSS lo_inv

* johnson counter, s4..s7 are the complements of s0..s3
xl0 s7 s3 g_p h_p rst s0 s4 VDD VSS lo_latch
xl1 s0 s4 g_n h_n rst s1 s5 VDD VSS lo_latch
xl2 s1 s5 g_p h_p rst s2 s6 VDD VSS lo_latch
xl3 s2 s6 g_n h_n rst s3 s7 VDD VSS lo_latch

* windows, win k = s(k-1).s(k+5), high over half periods k-1 and k
xw0 s7 s5 win0 VDD VSS lo_and
xw1 s0 s6 win1 VDD VSS lo_and
xw2 s1 s7 win2 VDD VSS lo_and
xw3 s2 s0 win3 VDD VSS lo_and
xw4 s3 s1 win4 VDD VSS lo_and
xw5 s4 s2 win5 VDD VSS lo_and
xw6 s5 s3 win6 VDD VSS lo_and
xw7 s6 s4 win7 VDD VSS lo_and

* pulses, even paths on clk and odd paths on clkb
xp0 clk_and win0 LO0 VDD VSS lo_pulse
xp1 clkb_and win1 LO1 VDD VSS lo_pulse
xp2 clk_and win2 LO2 VDD VSS lo_pulse
xp3 clkb_and win3 LO3 VDD VSS lo_pulse
xp4 clk_and win4 LO4 VDD VSS lo_pulse
xp5 clkb_and win5 LO5 VDD VSS lo_pulse
xp6 clk_and win6 LO6 VDD VSS lo_pulse
xp7 clkb_and win7 LO7 VDD VSS lo_pulse

.ends rx_lo
