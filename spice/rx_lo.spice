.subckt lo_inv A Y VDD VSS
* static lines
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends lo_inv

.subckt lo_and A B W VDD VSS
* static test-clock gates
Xn1 wn A nx VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn2 nx B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1 wn A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp2 wn B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn3 W wn VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3 W wn VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends lo_and

.subckt lo_receiver CK RUN TCK TM Y VDD VSS
* y = not(ck.run + tck.tm), the clock devices next to the output
* run and tm devices are twice the clock devices and always on in run mode,
* so they add little to the edge and its mismatch
* 8 um clock nfet keeps the pin load near 40 fF behind 50 ohm and its
* threshold sigma near 3 mV
Xnc Y CK na VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xnr na RUN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* test path strong enough to flip the first aligner with the pins static
Xnt Y TCK nb VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnm nb TM VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpc Y CK pm VDD sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xpr Y RUN pm VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpt pm TCK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpm pm TM VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
.ends lo_receiver

.subckt lo_stage2 A Y VDD VSS
* fanout of two into the third stage, so that its input edges stay sharp and
* the duty error that mismatch gives clk stays small: a half-size stage with a
* half-size aligner gave 9.8 ps of edge error in one of 30 samples at slow_cold
* (drawn generator), all of it the clk against clkb pulse width
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xp Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
.ends lo_stage2

.subckt lo_stage3 A Y VDD VSS
* drives the clock line (about 140 fF of wire in the drawn generator), four
* gate diffusions and one lo line with both banks and the route
* the 128 um pfet lifts the top of the lo rise, where only the gate pfet
* conducts, and the 16 um nfet lets the falling line cross its twin above half
* vdd, so no switch is above its turn-on level for 17.5% of the period at
* slow_cold (35.4% with 32/64 um); lo edges (20 to 80%) of 76 ps rising and
* 74 ps falling at tt, 115 and 84 ps at slow_cold (drawn generator, phases)
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xp Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
.ends lo_stage3

.subckt lo_align1 A B VDD VSS
* weak, so the receiver's test path can still flip it with the pins static
Xna B A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
Xpa B A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xnb A B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
Xpb A B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends lo_align1

.subckt lo_align2 A B VDD VSS
* half the stage it ties, so it pulls the edges together without stalling them
Xna B A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xpa B A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xnb A B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xpb A B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends lo_align2

.subckt lo_align3 A B VDD VSS
* holds clk and clkb together at the clock lines; the nfets follow the
* third stage's own nfet, so the aligner does not undo its skew
Xna B A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xpa B A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
Xnb A B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xpb A B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
.ends lo_align3

.subckt lo_latchclk A RST G H VDD VSS
* g = not(a + rst), h = not g
* g rises through the pfet stack and falls through one nfet, which keeps the
* overlap of the two phases' latch clocks to 30 to 50 ps
* 20 um pfets and the 8/12 um inverter drive g and h with their wiring in the
* drawn generator (about 25 fF a line), which sets how soon the windows follow
* the clock lines; 20 rather than 16 um keeps the windows clear of the earlier
* clock rise of the 128 um third stage at slow_cold and 1.7357 GHz
Xn1 G A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn2 G RST VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp1 pg RST VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
Xp2 G A pg VDD sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
Xn3 H G VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xp3 H G VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
.ends lo_latchclk

.subckt lo_latch D DB EN ENB RST S SB VDD VSS
* transparent while EN is high, m follows D and mb follows DB
* lvt nfet pass gates carry most of a rising swing at slow_cold, where the
* pfet pass gate opens late in the edge of h
Xnt1 D EN m VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpt1 D ENB m VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnt2 DB EN mb VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpt2 DB ENB mb VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* outputs, each loads two window gates, two pass gates and 40 to 50 fF of wire
Xns S mb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xps S mb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xnsb SB m VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xpsb SB m VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
.ends lo_latch

.subckt lo_window A B RSTB WIN WINB VDD VSS
* winb = not(a.b.rstb), win = not winb
* the 6 um stack and 12 um pull-ups set the window's opening and closing
* delays with the wiring of the drawn generator; at 1.7357 GHz its margins are
* 95 and 58 ps at slow_cold, 84 and 92 ps at slow_hot, 99 and 129 ps at fast_cold
Xn1 WINB A n1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xn2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xn3 n2 RSTB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xp1 WINB A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xp2 WINB B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xp3 WINB RSTB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xn4 WIN WINB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xp4 WIN WINB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
.ends lo_window

.subckt lo_gate CK WIN WINB LO VDD VSS
* transmission gate from the shared clock line, so both edges of lo are the
* clock's own and only the gate's small on-resistance is private to a path
* the 24 um pfet alone carries the top of the lo rise, since the nfet lets go
* near 0.9 V at slow_cold; doubling it gained nothing, because its diffusion
* slows the clock line as much as it helps
* the 6 um nfet carries the bottom of the rise and the fall, and at half the
* earlier 12 um it takes diffusion off the clock lines and coupling off win
Xn CK WIN LO VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xp CK WINB LO VDD sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* holds lo low while the window is shut
Xh LO WINB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lo_gate

.subckt rx_lo CLKP CLKN TMODE TCLK LORST LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VDD VSS

* mode and reset lines
xrun TMODE run VDD VSS lo_inv
xtm run tm VDD VSS lo_inv
xtclkb TCLK tclkb VDD VSS lo_inv
xtckp TCLK tm tck_p VDD VSS lo_and
xtckn tclkb tm tck_n VDD VSS lo_and
xrstb LORST rstb VDD VSS lo_inv
xrst rstb rst VDD VSS lo_inv
* the latch clocks start two inverters after the latches' reset devices have
* let go, so the counter leaves reset in its state 0 and never in the cycle of
* unused states
xrd1 rst rstdb VDD VSS lo_inv
xrd2 rstdb rstd VDD VSS lo_inv

* clock receiver and drivers, one chain a pin
xrxp CLKP run tck_p tm p1 VDD VSS lo_receiver
xrxn CLKN run tck_n tm n1 VDD VSS lo_receiver
xal1 p1 n1 VDD VSS lo_align1
xs2p p1 p2 VDD VSS lo_stage2
xs2n n1 n2 VDD VSS lo_stage2
xal2 p2 n2 VDD VSS lo_align2
xs3p p2 clkb VDD VSS lo_stage3
xs3n n2 clk VDD VSS lo_stage3
xal3 clk clkb VDD VSS lo_align3

* latch clocks, held low in reset
xgp p1 rstd g_p h_p VDD VSS lo_latchclk
xgn n1 rstd g_n h_n VDD VSS lo_latchclk

* johnson counter, s4..s7 are the complements of s0..s3
xl0 s7 s3 g_p h_p rst s0 s4 VDD VSS lo_latch
xl1 s0 s4 g_n h_n rst s1 s5 VDD VSS lo_latch
xl2 s1 s5 g_p h_p rst s2 s6 VDD VSS lo_latch
xl3 s2 s6 g_n h_n rst s3 s7 VDD VSS lo_latch

* windows, win k = s(k-1).s(k+5), high over half periods k-1 and k
xw0 s7 s5 rstb win0 winb0 VDD VSS lo_window
xw1 s0 s6 rstb win1 winb1 VDD VSS lo_window
xw2 s1 s7 rstb win2 winb2 VDD VSS lo_window
xw3 s2 s0 rstb win3 winb3 VDD VSS lo_window
xw4 s3 s1 rstb win4 winb4 VDD VSS lo_window
xw5 s4 s2 rstb win5 winb5 VDD VSS lo_window
xw6 s5 s3 rstb win6 winb6 VDD VSS lo_window
xw7 s6 s4 rstb win7 winb7 VDD VSS lo_window

* pulse gates, even paths on clk and odd paths on clkb
xg0 clk win0 winb0 LO0 VDD VSS lo_gate
xg1 clkb win1 winb1 LO1 VDD VSS lo_gate
xg2 clk win2 winb2 LO2 VDD VSS lo_gate
xg3 clkb win3 winb3 LO3 VDD VSS lo_gate
xg4 clk win4 winb4 LO4 VDD VSS lo_gate
xg5 clkb win5 winb5 LO5 VDD VSS lo_gate
xg6 clk win6 winb6 LO6 VDD VSS lo_gate
xg7 clkb win7 winb7 LO7 VDD VSS lo_gate

.ends rx_lo
