* IBC is neither a port nor on any capacitor
.subckt dac6_unary T[0] IBN VSS
C0 IBN T[0] 0.30f
C1 IBN VSS 10f
.ends dac6_unary
