.subckt rx_hrc D0P D0N D1P D1N D2P D2N D3P D3N SIP SIN SQP SQN IOUTP IOUTN QOUTP QOUTN VSS

* weights set by unit counts alone: 12 units for 1, 17 units for w = 12/17
* an output's positive summing node takes the plus side of each positive weight

* I = D0 + w D1 - w D3
XI0P D0P SIP VSS rx_hrc_12
XI0N D0N SIN VSS rx_hrc_12
XI1P D1P SIP VSS rx_hrc_17
XI1N D1N SIN VSS rx_hrc_17
XI3P D3N SIP VSS rx_hrc_17
XI3N D3P SIN VSS rx_hrc_17
XIFP IOUTN SIP VSS rx_hrc_7
XIFN IOUTP SIN VSS rx_hrc_7

* Q = w D1 + D2 + w D3
XQ1P D1P SQP VSS rx_hrc_17
XQ1N D1N SQN VSS rx_hrc_17
XQ2P D2P SQP VSS rx_hrc_12
XQ2N D2N SQN VSS rx_hrc_12
XQ3P D3P SQP VSS rx_hrc_17
XQ3N D3N SQN VSS rx_hrc_17
XQFP QOUTN SQP VSS rx_hrc_7
XQFN QOUTP SQN VSS rx_hrc_7

* feedback caps
* 35.5 x 35.5 um (2.5 pF) across 1.4 kohm puts the combiner pole near 45 MHz, 0.05 dB at 5 MHz
XCIP IOUTN SIP sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
XCIN IOUTP SIN sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
XCQP QOUTN SQP sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
XCQN QOUTP SQN sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5

* bottom-plate estimate, m3 plate to substrate
CBIP SIP VSS 5f
CBIN SIN VSS 5f
CBQP SQP VSS 5f
CBQN SQN VSS 5f

.ends rx_hrc

* 200 ohm unit, 2.4 kohm for a weight of 1, so the weights' own noise stays near the source's
* noise at the TIA outputs
* w = 5.73 um keeps the contact-head mismatch (6.3%/sqrt(w)) near 0.2% per branch
.subckt rx_hrc_12 A B VSS
XU0 A n1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU1 n1 n2 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU2 n2 n3 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU3 n3 n4 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU4 n4 n5 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU5 n5 n6 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU6 n6 n7 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU7 n7 n8 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU8 n8 n9 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU9 n9 n10 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU10 n10 n11 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU11 n11 B VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
.ends rx_hrc_12

.subckt rx_hrc_17 A B VSS
XU0 A n1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU1 n1 n2 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU2 n2 n3 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU3 n3 n4 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU4 n4 n5 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU5 n5 n6 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU6 n6 n7 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU7 n7 n8 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU8 n8 n9 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU9 n9 n10 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU10 n10 n11 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU11 n11 n12 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU12 n12 n13 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU13 n13 n14 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU14 n14 n15 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU15 n15 n16 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU16 n16 B VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
.ends rx_hrc_17

* seven twelfths of the main weight, so the I and Q outputs swing about as far as the TIA outputs on the blocker
.subckt rx_hrc_7 A B VSS
XU0 A n1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU1 n1 n2 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU2 n2 n3 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU3 n3 n4 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU4 n4 n5 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU5 n5 n6 VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
XU6 n6 B VSS sky130_fd_pr__res_high_po w=5.73 l=2.55
.ends rx_hrc_7
