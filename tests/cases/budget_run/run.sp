* run at ss, 3 V, -40 C, res high, cap high
