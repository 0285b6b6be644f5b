# Sizing with a broken table header
[design
lsb_current = 1e-06
