* the ports of dac6_unary without any wiring capacitance
.subckt dac6_unary T[0] IBN IBC IOUT IOUTB VDD VSS
X0 xu0_tail T[0] IOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
.ends dac6_unary
