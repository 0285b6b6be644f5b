# The proof block at lsb_current = 0.5 uA, iref four unit currents, remote bias at two copies
name = "lsb_0p5ua"
bits = 6
lsb_current = 5e-7
iref = 2e-6
sites = 1
target_sigma = 0.0557
remote_copies = 2

[supply]
nominal = 3.3
min = 3.0
max = 3.6

[compliance]
min = 0.8
max = 2.5
