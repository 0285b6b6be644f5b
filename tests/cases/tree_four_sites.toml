# Hand-written: the proof block's tree sizes with four sites
[design]
name = "dac6_unary"

[tree]
sites = 4
iref = 4e-06

[tree.split]
input = 4
main = 2
diode = 1
ibn = 1
ibc = 1
vcn_feed = 1
vcp_feed = 1

[tree.device.n]
kind = "nfet"
w = 1.0
l = 2.62

[tree.device.nc]
kind = "nfet"
w = 1.0
l = 1.0

[tree.device.p]
kind = "pfet"
w = 2.0
l = 1.94

[tree.device.pc]
kind = "pfet"
w = 2.0
l = 1.0

[tree.device.pf]
kind = "pfet"
w = 2.0
l = 1.94

[tree.device.nd]
kind = "nfet"
w = 0.42
l = 6.77

[tree.device.pd]
kind = "pfet"
w = 0.42
l = 5.12
