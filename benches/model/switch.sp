model switch: conductance of one bank switch against its gate voltage, source at vcm, and the bank's node capacitances
.include spice/rx315.spice

* switch 0 of a bank conducts from com to p0, both near vcm, the others stay off
vcm p0 0 {0.3*vdd}
vds com p0 1m
vgate lo0 0 0
xbank com p0 p0 p0 p0 p0 p0 p0 p0 lo0 0 0 0 0 0 0 0 0 rx_npath

* capacitance of the common node with every switch off, paths at vcm
vm m 0 dc {0.3*vdd} ac 1
xoff m p0 p0 p0 p0 p0 p0 p0 p0 0 0 0 0 0 0 0 0 0 rx_npath

* capacitance of one baseband node, hold cap and the switch off, common node at vcm
vh h 0 dc {0.3*vdd} ac 1
xhold p0 h p0 p0 p0 p0 p0 p0 p0 0 0 0 0 0 0 0 0 0 rx_npath

.control
dc vgate 0 2 2m
let gate = v(lo0)
let conductance = -i(vds)/1m
set wr_singlescale
set wr_vecnames
wrdata switch.dat gate conductance

ac lin 1 320e6 320e6
let cm = -imag(i(vm))/(2*pi*320e6)
echo "cm_f = $&cm"

ac lin 1 5e6 5e6
let ch = -imag(i(vh))/(2*pi*5e6)
echo "ch_f = $&ch"
.endc

.end
