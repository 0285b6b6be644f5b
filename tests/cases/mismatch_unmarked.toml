# A [mismatch] table without the generated-by line above it, which a DC re-fit can't carry over
[fit]
width = 0.84

[mismatch.nfet]
a_vt_pair = 0.0116
a_beta = 0.0
