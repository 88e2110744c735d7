.subckt rx_lna IN OUT IBN VDD VSS

* tail mirror, 50 uA in, 2.5 mA out (1:50)
XMD IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 1200 um keeps V_dsat near 0.2 V so the tail stays nearly saturated at slow_cold
XMT T IBN VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1200 nf=200 ad=174 as=175.7 pd=1258 ps=1271

* tail bypass, 40 x 40 um (3.2 pF) keeps T quiet above 100 MHz
XCT T VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* inverter core, G_m near 41 mS at tt and 37 mS at slow_cold, C_in about 0.65 pF
* lvt devices leave room for the tail at 1.62 V and -40 C
XMP OUT IN T VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.18 w=100 nf=25 ad=15.08 as=15.08 pd=111.5 ps=111.5

* self-bias at the trip point, 50 kohm loads the input little at RF
XRB OUT IN VSS sky130_fd_pr__res_high_po w=0.69 l=105

.ends rx_lna
