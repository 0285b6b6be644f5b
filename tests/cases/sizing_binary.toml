# The tables that the layout reads, cut from the sizing that huesteer size designs/dac6_binary.toml wrote at 7807c98
[design]
name = "dac6_binary"
source = "designs/dac6_binary.toml"
architecture = "binary"
bits = 6
units = 63
lsb_current = 1e-06
ibn = 9.999999999999999e-06
ibc = 2e-06
remote_copies = 10
iref = 4e-06
sites = 1
supply_min = 3.0
supply_nominal = 3.3
supply_max = 3.6
compliance_min = 0.8
compliance_max = 2.5

[device.cs]
kind = "nfet"
w = 0.75
l = 7.57
nf = 1
fingers = 2

[device.cas]
kind = "nfet"
w = 0.84
l = 1.5
nf = 1

[device.sw]
kind = "nfet"
w = 0.85
l = 0.5
nf = 1

[device.invn]
kind = "nfet"
w = 0.42
l = 0.5
nf = 1

[device.invp]
kind = "pfet"
w = 0.84
l = 0.5
nf = 1

[device.bc]
kind = "nfet"
w = 0.42
l = 10.9
nf = 1

[remote]
copies = 10

[array]
architecture = "binary"
bits = 6
unary_bits = 0
rows = 7
columns = 9
inputs = [
    "B[0]",
    "B[1]",
    "B[2]",
    "B[3]",
    "B[4]",
    "B[5]",
]
groups = [
    [
        [
            3,
            4,
        ],
    ],
    [
        [
            2,
            7,
        ],
        [
            4,
            1,
        ],
    ],
    [
        [
            2,
            0,
        ],
        [
            4,
            8,
        ],
        [
            2,
            2,
        ],
        [
            4,
            6,
        ],
    ],
    [
        [
            0,
            0,
        ],
        [
            6,
            8,
        ],
        [
            2,
            4,
        ],
        [
            4,
            4,
        ],
        [
            3,
            0,
        ],
        [
            3,
            8,
        ],
        [
            2,
            5,
        ],
        [
            4,
            3,
        ],
    ],
    [
        [
            0,
            7,
        ],
        [
            6,
            1,
        ],
        [
            2,
            3,
        ],
        [
            4,
            5,
        ],
        [
            1,
            8,
        ],
        [
            5,
            0,
        ],
        [
            3,
            2,
        ],
        [
            3,
            6,
        ],
        [
            0,
            1,
        ],
        [
            6,
            7,
        ],
        [
            1,
            4,
        ],
        [
            5,
            4,
        ],
        [
            2,
            8,
        ],
        [
            4,
            0,
        ],
        [
            1,
            5,
        ],
        [
            5,
            3,
        ],
    ],
    [
        [
            0,
            8,
        ],
        [
            6,
            0,
        ],
        [
            3,
            3,
        ],
        [
            3,
            5,
        ],
        [
            1,
            0,
        ],
        [
            5,
            8,
        ],
        [
            2,
            6,
        ],
        [
            4,
            2,
        ],
        [
            1,
            2,
        ],
        [
            5,
            6,
        ],
        [
            1,
            3,
        ],
        [
            5,
            5,
        ],
        [
            1,
            1,
        ],
        [
            5,
            7,
        ],
        [
            1,
            6,
        ],
        [
            5,
            2,
        ],
        [
            0,
            6,
        ],
        [
            6,
            2,
        ],
        [
            0,
            4,
        ],
        [
            6,
            4,
        ],
        [
            0,
            2,
        ],
        [
            6,
            6,
        ],
        [
            3,
            1,
        ],
        [
            3,
            7,
        ],
        [
            1,
            7,
        ],
        [
            5,
            1,
        ],
        [
            0,
            3,
        ],
        [
            6,
            5,
        ],
        [
            2,
            1,
        ],
        [
            4,
            7,
        ],
        [
            0,
            5,
        ],
        [
            6,
            3,
        ],
    ],
]
spare = []
