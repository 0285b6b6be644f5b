# Cascode width written as a string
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
w = "0.84"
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

[device.bc]
kind = "nfet"
w = 0.42
l = 12.0

[remote]
copies = 2

[array]
rows = 7
columns = 9
order = [
    [
        3,
        4,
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
        0,
        0,
    ],
    [
        6,
        8,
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
        2,
        5,
    ],
    [
        4,
        3,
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
        1,
        4,
    ],
    [
        5,
        4,
    ],
    [
        0,
        7,
    ],
    [
        6,
        1,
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
        3,
    ],
    [
        5,
        5,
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
        6,
    ],
    [
        4,
        2,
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
        1,
        2,
    ],
    [
        5,
        6,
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
        2,
        7,
    ],
    [
        4,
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
]

