# The proof block with a unit sigma target below what the smallest M_cs gives
name = "dac6_tight"
bits = 6
lsb_current = 1.0e-6
iref = 4.0e-6
sites = 1
target_sigma = 0.012

[supply]
nominal = 3.3
min = 3.0
max = 3.6

[compliance]
min = 0.8
max = 2.5
