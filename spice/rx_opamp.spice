.subckt rx_opamp INP INN OUTP OUTN FSP FSN IBIAS VDD VSS

* bias reference
* every pfet mirror below uses this 4 um finger, 10 uA at the tia's 20 uA bias
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input stage
* 30 fingers, 15 times the bias current
XMT TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3
* bodies on the tail to keep the input range up to 0.8 V at slow_cold
* l = 0.5 rather than the lvt minimum of 0.35 for more than twice the intrinsic gain
* 32 fingers move the pair toward weak inversion, 20% more gm at the same current, once the loads are quiet
XM1 FSP INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9
XM2 FSN INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9

* output stage
* lvt and 60 um hold the first-stage nodes near 0.7 V, which leaves the pair in saturation at slow_hot
XM3 OUTP FSP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
XM4 OUTN FSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
* 32 fingers, 16 times the bias current a side
* the class-ab drive below supplies the blocker's peaks, so the quiescent pull-up current no longer sets the swing
XM5 OUTP GATEP VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
XM6 OUTN GATEN VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9

* class-ab pull-up drive
* each pull-up gate follows its side's first-stage node above about 300 kHz and rests at the ibias diode voltage
* 2.1 pF against about 0.5 pF of gate passes 80% of the first-stage swing
* 200 kohm and 2.6 pF give 0.5 us, so a gate kicked at start-up recovers well inside the settling time
XRGP IBIAS GATEP VSS sky130_fd_pr__res_high_po w=0.35 l=205
XRGN IBIAS GATEN VSS sky130_fd_pr__res_high_po w=0.35 l=205
XCGP FSP GATEP sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCGN FSN GATEN sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* miller compensation
* about 1 pF for gm1/(2 pi Cc) near 300 MHz at tt
* 570 ohm, several times 1/gm of the output stage, puts the zero in the left half-plane near 350 MHz
XRZP FSP ZP VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRZN FSN ZN VSS sky130_fd_pr__res_high_po w=2.85 l=4
XCCP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends rx_opamp
