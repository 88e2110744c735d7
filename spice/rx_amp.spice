* the common-mode loop mirrors its currents from the op-amp's reference diode on IBIAS
.subckt rx_amp INP INN OUTP OUTN VCM IBIAS VDD VSS
XOP INP INN OUTP OUTN FSP FSN IBIAS VDD VSS rx_opamp
XCM OUTP OUTN VCM FSP FSN IBIAS VDD VSS rx_cmfb
.ends rx_amp
