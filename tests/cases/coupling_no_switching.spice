* wiring capacitance between the bias lines and the supplies only
.subckt remote_bias IBN IBC VSS
C0 IBN VSS 10f
C1 IBC VSS 12f
C2 IBN IBC 3f
.ends remote_bias
