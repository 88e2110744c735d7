.subckt rx_cmfb OUTP OUTN VCM FSP FSN IBIAS VDD VSS

* output sense
* 30 kohm each barely loads the tia outputs (1.5 kohm at dc)
* 0.13 pF bypass keeps the sense pole with the pair's gate out of the loop
XRSP OUTP CMS VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRSN OUTN CMS VSS sky130_fd_pr__res_high_po w=0.69 l=62
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* error amplifier
* tail of 8 op-amp fingers, 4 times the bias current
* the pair's V_SG leaves it about 110 mV above V_dsat at slow_cold, where it carries about 69 uA
XMT CT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* lvt pair works with both gates near 0.5 V
* l = 0.5 keeps V_SG low for the tail's headroom, and the common-mode loop still crosses below the differential one
XMS DS CMS CT CT sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMR DR VCM CT CT sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 4 fingers at half the tail keep the pole of the load gates near 250 MHz
* lvt like the loads, over five of their source resistors in series, so the 1 to 5 ratio holds at every corner
XMDS DS DS DSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMDR DR DR DRS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XRDS0 DSS DSS1 VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRDS1 DSS1 DSS2 VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRDS2 DSS2 DSS3 VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRDS3 DSS3 DSS4 VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRDS4 DSS4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRDR0 DRS DRS1 VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRDR1 DRS1 DRS2 VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRDR2 DRS2 DRS3 VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRDR3 DRS3 DRS4 VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRDR4 DRS4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4

* first-stage loads
* 20 fingers, 5 times the sense side, carry the half tail plus the pull-up with the outputs at vcm
* 600 ohm under each source divides the load's noise current by 1 + gm R, about 2.4, and buries its flicker noise
* lvt keeps the gates near 0.78 V at slow_hot despite the 0.11 V drop, inside the sense pair's saturation range
XMLP FSP DS LP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=20 ad=5.8 as=6.09 pd=45.8 ps=48.09
XMLN FSN DS LN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=20 ad=5.8 as=6.09 pd=45.8 ps=48.09
XRLP LP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4
XRLN LN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=4

* fixed pull-up
* 2 times the bias current into each first-stage node. With the outputs high the loads turn off and
* this current alone lifts the output-stage gates, so the outputs come down even with the input pair cut off.
XMUP FSP IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMUN FSN IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

.ends rx_cmfb
