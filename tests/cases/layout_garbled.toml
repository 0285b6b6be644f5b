[device.cs]
kind = "nfet"
w = 0.42
fingers = 2
l = 4.0

[device.cas
kind = "nfet"
w = = 0.84
