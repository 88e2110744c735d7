.subckt rx_bias IBIAS VCM IB_LNA IB_T0 IB_T1 IB_T2 IB_T3 IB_C0 IB_C1 VDD VSS

* reference
* 2 um fingers of l = 2 for matching and output resistance, 10 uA each with the 20 uA input
XMD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tia op-amps, 20 uA each
XMT0 IB_T0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT1 IB_T1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT2 IB_T2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMT3 IB_T3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* combiner op-amps, 20 uA each as the tias, because their input pairs' noise reaches the output undivided
XMC0 IB_C0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMC1 IB_C1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* transconductor tail, 60 uA, because its G_m sets the noise floor at slow_hot, paid for by the class-ab op-amps
XML IB_LNA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* common-mode level
* 3 of 10 equal 17 kohm units for 0.3 VDD at about 10 uA; only gates load it
XR0 VDD N1 VSS sky130_fd_pr__res_high_po w=0.69 l=35
XR1 N1 N2 VSS sky130_fd_pr__res_high_po w=0.69 l=35
XR2 N2 N3 VSS sky130_fd_pr__res_high_po w=0.69 l=35
XR3 N3 N4 VSS sky130_fd_pr__res_high_po w=0.69 l=35
XR4 N4 N5 VSS sky130_fd_pr__res_high_po w=0.69 l=35
XR5 N5 N6 VSS sky130_fd_pr__res_high_po w=0.69 l=35
XR6 N6 VCM VSS sky130_fd_pr__res_high_po w=0.69 l=35
XR7 VCM N7 VSS sky130_fd_pr__res_high_po w=0.69 l=35
XR8 N7 N8 VSS sky130_fd_pr__res_high_po w=0.69 l=35
XR9 N8 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=35
* 1.8 pF against 36 kohm, a 2.5 MHz filter that settles in well under a microsecond
XCF VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends rx_bias
