# Models file with DC settings but no [mismatch] tables
[fit]
width = 0.84
drain = 1.65
unit_current = 1e-06
