# [mismatch.nfet] with a_vt_pair written as text
[mismatch.nfet]
a_vt_pair = "11.6 mV um"
a_beta = 0.0
