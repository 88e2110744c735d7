.subckt rx_npath COM P0 P1 P2 P3 P4 P5 P6 P7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VSS

* switches
* 24 um gives R_on of 56.1 ohm at tt, 76.7 at slow_cold, 101.0 at slow_hot and
* 26.6 at fast_cold, source at vcm and gate at vdd (dc deck of one switch)
XS0 COM LO0 P0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XS1 COM LO1 P1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XS2 COM LO2 P2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XS3 COM LO3 P3 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XS4 COM LO4 P4 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XS5 COM LO5 P5 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XS6 COM LO6 P6 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
XS7 COM LO7 P7 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

* hold capacitors
* 50 x 50 um gives C_H near 5 pF, which keeps the path pole (R_s/8 + R_on) C_H far below f_LO
* bottom plates on VSS, so the missing bottom-plate parasitic does not matter here
XC0 P0 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1 P1 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 P2 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3 P3 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC4 P4 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC5 P5 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC6 P6 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC7 P7 VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends rx_npath
