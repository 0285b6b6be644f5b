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
kind = "pfet"
w = 0.42
l = 0.5

[remote]
copies = 2
