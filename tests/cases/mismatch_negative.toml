# [mismatch.nfet] with a negative A_VT
[mismatch.nfet]
a_vt_pair = -0.0116
a_beta = 0.0
