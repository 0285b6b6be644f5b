* bias tree power-up: VDD ramps from 0 in 10 us with every node at 0 and IREF on
* A tree with a zero-current state stays off here, where every operating point would start it.
Vdd vdd 0 pwl(0 0 10u {vdd})
Vref vref 0 {vdd}
Iref vref iref 4u
Vss vss 0 0
Xtree iref ibn ibc vdd 0 bias_tree
Vsn ibn ln 0
Vsc ibc lc 0
Xload ln lc vss remote_bias

.control
tran 20n 20u uic
meas tran ibn_end find i(Vsn) at=20u
meas tran ibc_end find i(Vsc) at=20u
let ramp_ibn_ua = ibn_end * 1e6
let ramp_ibc_ua = ibc_end * 1e6
let ramp_error_pct = 100 * abs(ibn_end / 2u - 1)
print ramp_ibn_ua ramp_ibc_ua ramp_error_pct
wrdata tree_ramp.txt v(vdd) i(Vsn)
.endc
.end
