* a capacitor whose value is no number
.subckt dac6_unary T[0] IBN IBC VSS
C0 IBN T[0] 0.30f
C1 IBC T[0] 0..4f
.ends dac6_unary
