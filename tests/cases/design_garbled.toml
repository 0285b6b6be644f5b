name = "dac6_unary"
bits = 6
lsb_current = 1.0e-6
[supply
nominal = 3.3
