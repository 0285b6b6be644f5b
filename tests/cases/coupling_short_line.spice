* a capacitor without its value
.subckt dac6_unary T[0] IBN IBC VSS
C0 IBN T[0] 0.30f
C1 IBC T[0]
.ends dac6_unary
