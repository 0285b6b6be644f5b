# Hand-written: a [tree] section cut off in the middle of a table
[tree]
sites = 1
[tree.device.n
kind = "nfet"
