# Inverter pull-up given as an nfet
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

[device.sw]
kind = "nfet"
w = 0.84
l = 0.5

[device.invn]
kind = "nfet"
w = 0.42
l = 0.5

[device.invp]
kind = "nfet"
w = 0.42
l = 0.5

[device.bc]
kind = "nfet"
w = 0.42
l = 12.0

[remote]
copies = 2
