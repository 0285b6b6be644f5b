* A divider of 1 k and 3 k: ratio 0.75
.subckt divider in out
R1 in out 1k
R2 out 0 3k
.ends
