.subckt rx315 RFIN CLKP CLKN TMODE TCLK LORST IBIAS IOUTP IOUTN QOUTP QOUTN VDD VSS

XBIAS IBIAS VCM IB_LNA IB_T0 IB_T1 IB_T2 IB_T3 IB_C0 IB_C1 VDD VSS rx_bias

* transconductor and coupling caps
* 71 x 71 um (10 pF) each, 50 ohm at 320 MHz in series with the mixer
XLNA RFIN X IB_LNA VDD VSS rx_lna
XCC M X sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XCF RFIN FB sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* phase generator and the two banks
XLO CLKP CLKN TMODE TCLK LORST LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VDD VSS rx_lo
XMAIN M BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 LOM0 LOM1 LOM2 LOM3 LOM4 LOM5 LOM6 LOM7 VSS rx_npath
XFEED FB F0 F1 F2 F3 F4 F5 F6 F7 LOF0 LOF1 LOF2 LOF3 LOF4 LOF5 LOF6 LOF7 VSS rx_npath
XROUTE LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 LOM0 LOM1 LOM2 LOM3 LOM4 LOM5 LOM6 LOM7
+ LOF0 LOF1 LOF2 LOF3 LOF4 LOF5 LOF6 LOF7 VSS rx_lo_route

* transimpedance amplifiers, path j on the plus input and path j+4 on the minus input
XTIA0 BB0 BB4 O0P O0N VCM IB_T0 VDD VSS rx_amp
XTIA1 BB1 BB5 O1P O1N VCM IB_T1 VDD VSS rx_amp
XTIA2 BB2 BB6 O2P O2N VCM IB_T2 VDD VSS rx_amp
XTIA3 BB3 BB7 O3P O3N VCM IB_T3 VDD VSS rx_amp

* R2 || C2, 3.7 kohm and 2.4 pF, pole at 18 MHz at tt and 13 MHz at slow_hot
* the tia and combiner loops narrow the receiver to about 11.6 MHz at slow_hot, so C2 is no larger
* 2.5 times the first cut's gain ahead of the combiner, so the combiner's noise counts a sixth as much
* three times left the tias' virtual ground weak enough at 5 MHz to move test_path_gains past 0.1 dB
* w = 2.85 um keeps the contact-head mismatch of R2 near 0.1%
XR2_0 O0N BB0 VSS sky130_fd_pr__res_high_po w=2.85 l=31.67
XC2_0 BB0 O0N sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
XR2_4 O0P BB4 VSS sky130_fd_pr__res_high_po w=2.85 l=31.67
XC2_4 BB4 O0P sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
XR2_1 O1N BB1 VSS sky130_fd_pr__res_high_po w=2.85 l=31.67
XC2_1 BB1 O1N sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
XR2_5 O1P BB5 VSS sky130_fd_pr__res_high_po w=2.85 l=31.67
XC2_5 BB5 O1P sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
XR2_2 O2N BB2 VSS sky130_fd_pr__res_high_po w=2.85 l=31.67
XC2_2 BB2 O2N sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
XR2_6 O2P BB6 VSS sky130_fd_pr__res_high_po w=2.85 l=31.67
XC2_6 BB6 O2P sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
XR2_3 O3N BB3 VSS sky130_fd_pr__res_high_po w=2.85 l=31.67
XC2_3 BB3 O3N sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
XR2_7 O3P BB7 VSS sky130_fd_pr__res_high_po w=2.85 l=31.67
XC2_7 BB7 O3P sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52

* RF || CF back to the feedback bank, from the output that falls as RFIN rises
* RF CF = R2 C2, so the feedback admittance has its zero on the channel pole
XRF_0 O0P F0 VSS sky130_fd_pr__res_high_po w=2.85 l=34.95
XCF_0 F0 O0P sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XRF_4 O0N F4 VSS sky130_fd_pr__res_high_po w=2.85 l=34.95
XCF_4 F4 O0N sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XRF_1 O1P F1 VSS sky130_fd_pr__res_high_po w=2.85 l=34.95
XCF_1 F1 O1P sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XRF_5 O1N F5 VSS sky130_fd_pr__res_high_po w=2.85 l=34.95
XCF_5 F5 O1N sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XRF_2 O2P F2 VSS sky130_fd_pr__res_high_po w=2.85 l=34.95
XCF_2 F2 O2P sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XRF_6 O2N F6 VSS sky130_fd_pr__res_high_po w=2.85 l=34.95
XCF_6 F6 O2N sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XRF_3 O3P F3 VSS sky130_fd_pr__res_high_po w=2.85 l=34.95
XCF_3 F3 O3P sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
XRF_7 O3N F7 VSS sky130_fd_pr__res_high_po w=2.85 l=34.95
XCF_7 F7 O3N sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83

* harmonic-reject combiner
XHRC O0P O0N O1P O1N O2P O2N O3P O3N SIP SIN SQP SQN IOUTP IOUTN QOUTP QOUTN VSS rx_hrc
XAMPI SIP SIN IOUTP IOUTN VCM IB_C0 VDD VSS rx_amp
XAMPQ SQP SQN QOUTP QOUTN VCM IB_C1 VDD VSS rx_amp

* estimated wire loads
CW_RFIN RFIN VSS 0.3p
CW_M M VSS 100f
CW_FB FB VSS 100f

* estimated mim bottom plates, 0.03 fF/um^2 of m3 to substrate
CB_X X VSS 150f
CB_FB FB VSS 150f
CB_O0P O0P VSS 68f
CB_O0N O0N VSS 68f
CB_O1P O1P VSS 68f
CB_O1N O1N VSS 68f
CB_O2P O2P VSS 68f
CB_O2N O2N VSS 68f
CB_O3P O3P VSS 68f
CB_O3N O3N VSS 68f

.ends rx315

* lo route from the drawn generator to both banks, the part of the lo lines
* that the generator's layout does not contain, an estimate until the top level is drawn
* the generator sits between the banks and each line runs 200 um of met2,
* 0.3 um wide, to the switch row of each bank: 83 ohm and 30 fF a branch
* (0.15 fF/um with both neighbours at minimum space), two pi sections each
.subckt rx_lo_wire A B VSS
R1 A m 41.5
R2 m B 41.5
C1 A VSS 7.5f
C2 m VSS 15f
C3 B VSS 7.5f
.ends rx_lo_wire

.subckt rx_lo_route LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 M0 M1 M2 M3 M4 M5 M6 M7
+ F0 F1 F2 F3 F4 F5 F6 F7 VSS
XM0 LO0 M0 VSS rx_lo_wire
XM1 LO1 M1 VSS rx_lo_wire
XM2 LO2 M2 VSS rx_lo_wire
XM3 LO3 M3 VSS rx_lo_wire
XM4 LO4 M4 VSS rx_lo_wire
XM5 LO5 M5 VSS rx_lo_wire
XM6 LO6 M6 VSS rx_lo_wire
XM7 LO7 M7 VSS rx_lo_wire
XF0 LO0 F0 VSS rx_lo_wire
XF1 LO1 F1 VSS rx_lo_wire
XF2 LO2 F2 VSS rx_lo_wire
XF3 LO3 F3 VSS rx_lo_wire
XF4 LO4 F4 VSS rx_lo_wire
XF5 LO5 F5 VSS rx_lo_wire
XF6 LO6 F6 VSS rx_lo_wire
XF7 LO7 F7 VSS rx_lo_wire
.ends rx_lo_route
