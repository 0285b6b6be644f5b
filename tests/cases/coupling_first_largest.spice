* two units' switching nets against the bias lines, T[0] the largest on both
.subckt dac6_unary T[0] T[1] IBN IBC IOUT VSS
C0 IBN T[0] 0.30f
C1 T[0] IBN 2.0e-16
C2 IBN T[1] 0.25f
C3 IBN xu0_tb 1e-17
C4 IBN IOUT 5f
C5 IBC T[0] 4e-16
C6 IBC xu1_tb 0.35f
C7 IBC VSS 100f
C8 IBN IBC 50f
.ends dac6_unary
