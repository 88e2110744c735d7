.subckt rx315 RFIN CLKP CLKN TMODE TCLK LORST IBIAS IOUTP IOUTN QOUTP QOUTN VDD VSS

XBIAS IBIAS VCM IB_LNA IB_T0 IB_T1 IB_T2 IB_T3 IB_C0 IB_C1 VDD VSS rx_bias

* transconductor and coupling caps
* 71 x 71 um (10 pF) each, 50 ohm at 320 MHz in series with the mixer
XLNA RFIN X IB_LNA VDD VSS rx_lna
XCC M X sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XCF RFIN FB sky130_fd_pr__cap_mim_m3_1 w=71 l=71

* phase generator and the two banks
XLO CLKP CLKN TMODE TCLK LORST LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VDD VSS rx_lo
XMAIN M BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VSS rx_npath
XFEED FB F0 F1 F2 F3 F4 F5 F6 F7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VSS rx_npath

* transimpedance amplifiers, path j on the plus input and path j+4 on the minus input
XTIA0 BB0 BB4 O0P O0N VCM IB_T0 VDD VSS rx_amp
XTIA1 BB1 BB5 O1P O1N VCM IB_T1 VDD VSS rx_amp
XTIA2 BB2 BB6 O2P O2N VCM IB_T2 VDD VSS rx_amp
XTIA3 BB3 BB7 O3P O3N VCM IB_T3 VDD VSS rx_amp

* R2 || C2, 1.5 kohm and 7.5 pF, pole at 14 MHz
* w = 2.85 um keeps the contact-head mismatch of R2 near 0.25%
XR2_0 O0N BB0 VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XC2_0 BB0 O0N sky130_fd_pr__cap_mim_m3_1 w=61 l=61
XR2_4 O0P BB4 VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XC2_4 BB4 O0P sky130_fd_pr__cap_mim_m3_1 w=61 l=61
XR2_1 O1N BB1 VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XC2_1 BB1 O1N sky130_fd_pr__cap_mim_m3_1 w=61 l=61
XR2_5 O1P BB5 VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XC2_5 BB5 O1P sky130_fd_pr__cap_mim_m3_1 w=61 l=61
XR2_2 O2N BB2 VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XC2_2 BB2 O2N sky130_fd_pr__cap_mim_m3_1 w=61 l=61
XR2_6 O2P BB6 VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XC2_6 BB6 O2P sky130_fd_pr__cap_mim_m3_1 w=61 l=61
XR2_3 O3N BB3 VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XC2_3 BB3 O3N sky130_fd_pr__cap_mim_m3_1 w=61 l=61
XR2_7 O3P BB7 VSS sky130_fd_pr__res_high_po w=2.85 l=11.9
XC2_7 BB7 O3P sky130_fd_pr__cap_mim_m3_1 w=61 l=61

* RF || CF back to the feedback bank, from the output that falls as RFIN rises
* RF CF = R2 C2, so the feedback admittance has its zero on the channel pole
XRF_0 O0P F0 VSS sky130_fd_pr__res_high_po w=2.85 l=13.21
XCF_0 F0 O0P sky130_fd_pr__cap_mim_m3_1 w=58 l=58
XRF_4 O0N F4 VSS sky130_fd_pr__res_high_po w=2.85 l=13.21
XCF_4 F4 O0N sky130_fd_pr__cap_mim_m3_1 w=58 l=58
XRF_1 O1P F1 VSS sky130_fd_pr__res_high_po w=2.85 l=13.21
XCF_1 F1 O1P sky130_fd_pr__cap_mim_m3_1 w=58 l=58
XRF_5 O1N F5 VSS sky130_fd_pr__res_high_po w=2.85 l=13.21
XCF_5 F5 O1N sky130_fd_pr__cap_mim_m3_1 w=58 l=58
XRF_2 O2P F2 VSS sky130_fd_pr__res_high_po w=2.85 l=13.21
XCF_2 F2 O2P sky130_fd_pr__cap_mim_m3_1 w=58 l=58
XRF_6 O2N F6 VSS sky130_fd_pr__res_high_po w=2.85 l=13.21
XCF_6 F6 O2N sky130_fd_pr__cap_mim_m3_1 w=58 l=58
XRF_3 O3P F3 VSS sky130_fd_pr__res_high_po w=2.85 l=13.21
XCF_3 F3 O3P sky130_fd_pr__cap_mim_m3_1 w=58 l=58
XRF_7 O3N F7 VSS sky130_fd_pr__res_high_po w=2.85 l=13.21
XCF_7 F7 O3N sky130_fd_pr__cap_mim_m3_1 w=58 l=58

* harmonic-reject combiner
XHRC O0P O0N O1P O1N O2P O2N O3P O3N SIP SIN SQP SQN IOUTP IOUTN QOUTP QOUTN VSS rx_hrc
XAMPI SIP SIN IOUTP IOUTN VCM IB_C0 VDD VSS rx_amp
XAMPQ SQP SQN QOUTP QOUTN VCM IB_C1 VDD VSS rx_amp

* estimated wire loads
CW_RFIN RFIN VSS 0.3p
CW_M M VSS 100f
CW_FB FB VSS 100f
CW_LO0 LO0 VSS 30f
CW_LO1 LO1 VSS 30f
CW_LO2 LO2 VSS 30f
CW_LO3 LO3 VSS 30f
CW_LO4 LO4 VSS 30f
CW_LO5 LO5 VSS 30f
CW_LO6 LO6 VSS 30f
CW_LO7 LO7 VSS 30f

* estimated mim bottom plates, 0.03 fF/um^2 of m3 to substrate
CB_X X VSS 150f
CB_FB FB VSS 150f
CB_O0P O0P VSS 250f
CB_O0N O0N VSS 250f
CB_O1P O1P VSS 250f
CB_O1N O1N VSS 250f
CB_O2P O2P VSS 250f
CB_O2N O2N VSS 250f
CB_O3P O3P VSS 250f
CB_O3N O3N VSS 250f

.ends rx315
