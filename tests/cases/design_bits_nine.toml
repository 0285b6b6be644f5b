# The proof block at bits = 9, one past the largest size built
name = "dac6_unary"
bits = 9
lsb_current = 1.0e-6     # A
iref = 4.0e-6            # A, into the bias tree
sites = 1
target_sigma = 0.0557

[supply]
nominal = 3.3
min = 3.0
max = 3.6

[compliance]
min = 0.8
max = 2.5
