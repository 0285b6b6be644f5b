# One place switched on twice and another never
[design]
name = "line"
lsb_current = 1e-06

[device.cs]
kind = "nfet"
w = 0.84
l = 4.0

[array]
rows = 1
columns = 3
order = [[0, 1], [0, 0], [0, 1]]
