# Sizes of the reference as the sizer wrote them, for the tests

[design]
name = "beta_reference"
iref = 4e-06
supply_min = 3
supply_nominal = 3.3
supply_max = 3.6
resistor = "generic_po"

[reference]
ratio = 2
ports = "IREF VDD VSSB"

[reference.resistor]
kind = "generic_po"
w = 0.33
l = 1356.2
segments = 34

[reference.device.na]
kind = "nfet"
w = 10
l = 4

[reference.device.nb]
kind = "nfet"
w = 20
l = 2

[reference.device.pm]
kind = "pfet"
w = 8
l = 4

[reference.device.pc]
kind = "pfet"
w = 8
l = 1

[reference.device.pd]
kind = "pfet"
w = 2
l = 4.45

[reference.device.s1]
kind = "nfet"
w = 0.42
l = 1

[reference.device.s3]
kind = "nfet"
w = 0.42
l = 4

[reference.device.s2]
kind = "pfet"
w = 0.42
l = 1

