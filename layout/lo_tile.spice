* one pulse tile of rx_lo, as drawn by layout/rx_lo.tcl
.include ../spice/rx_lo.spice

.subckt lo_tile A B RSTB CK LO VDD VSS
xw A B RSTB win winb VDD VSS lo_window
xg CK win winb LO VDD VSS lo_gate
.ends lo_tile
