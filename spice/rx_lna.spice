.subckt rx_lna IN OUT IBN VDD VSS

* tail mirror, 16:600 from 60 uA
* l = 0.35 and 3600 um bring V_dsat to about 76 mV at slow_cold, where the core leaves the tail
* about 186 mV, so the tail stays saturated there at about 1.7 mA (2.0 mA at tt)
XMD IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
XMT T IBN VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=3600 nf=600 ad=522 as=523.74 pd=3774 ps=3786.58

* tail bypass, 90 x 90 um (16 pF)
* 16 pF holds T near 30 ohm at 320 MHz, so the pmos keeps nearly all of its G_m there
* and the tail's drain junction does not carry the supply into the output
XCT T VSS sky130_fd_pr__cap_mim_m3_1 w=90 l=90

* inverter core, G_m near 47 mS at tt and 40 mS at slow_hot, C_in about 1.06 pF
* wide devices push both toward weak inversion for more G_m at the same current
* the wide nmos lowers the trip point, which leaves the tail its headroom at 1.62 V and -40 C
* l = 0.25 rather than 0.18 cuts the excess channel noise of the nmos, which makes most of the stage's noise
XMP OUT IN T VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=405 nf=54 ad=58.725 as=60.9 pd=420.66 ps=436.24
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.25 w=480 nf=60 ad=69.6 as=71.92 pd=497.4 ps=513.98

* self-bias at the trip point, 50 kohm loads the input little at RF
XRB OUT IN VSS sky130_fd_pr__res_high_po w=0.69 l=105

.ends rx_lna
