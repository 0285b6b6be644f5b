name = "dac6_unary"
bits = 6
lsb_current = 1.0e-6
iref = 4.0e-6
sites = 1

[supply]
nominal = 3.3
min = 3.0
max = 5.5

[compliance]
min = 0.8
max = 2.5
