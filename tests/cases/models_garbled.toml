[fit]
width = 0.84
drain = 1.65
unit_current = 1e-6

[nfet.tt]
lengths = [1.0, 4.0
vsb = [0.0, 0.6]
