# The proof block with the remote bias held at two copies of M_cs, for tests that need a small build
name = "dac6_unary"
bits = 6
lsb_current = 1.0e-6     # A
iref = 4.0e-6            # A, into the bias tree
sites = 1
# Relative sigma of one unit at which mean + 3 sigma of the largest |INL| is 0.7 LSB, 30% inside the
# 1 LSB limit, through the switching order (huesteer predict). INL binds, so DNL then sits near 0.21 LSB.
target_sigma = 0.0557
remote_copies = 2

[supply]
nominal = 3.3
min = 3.0
max = 3.6

[compliance]
min = 0.8
max = 2.5
