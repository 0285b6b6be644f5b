# Sizing cut off inside a table header, which is not TOML
[design]
name = "dac6_unary"
bits = 6
units = 63
lsb_current = 1e-06
ibn = 2e-06
ibc = 2e-06

[device.cs]
kind = "nfet"
w = 0.42
fingers = 2
l = 4.0

[device.cas]
kind = "nfet"
w = 0.84
l = 1.0

[device.sw
w = 0.84
