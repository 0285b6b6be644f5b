* bias tree power-up: VDD ramps from 0 in 10 us with every node at 0, IREF fed from the ramping VDD
* A tree with a zero-current state stays off here, where every operating point would start it.
* IREF is 4 uA only once VDD is 0.2 V above its node and falls linearly to zero below that, as at the drain of a
* PMOS mirror, so the reference can never push its node above the supply.
Vdd vdd 0 pwl(0 0 10u {vdd})
Biref vdd iref I = 4u * min(1, max(0, (v(vdd) - v(iref)) / 0.2))
Vss vss 0 0
Xtree iref ibn ibc vdd 0 dac6_unary_tree
Vsn ibn ln 0
Vsc ibc lc 0
Xload ln lc vss dac6_unary_remote

.control
tran 20n 20u uic
meas tran ibn_end find i(Vsn) at=20u
meas tran ibc_end find i(Vsc) at=20u
let ramp_ibn_ua = ibn_end * 1e6
let ramp_ibc_ua = ibc_end * 1e6
let ibn_error_pct = 100 * abs(ibn_end / 26u - 1)
let ibc_error_pct = 100 * abs(ibc_end / 2u - 1)
let ramp_error_pct = ibn_error_pct
if ibc_error_pct > ramp_error_pct
  let ramp_error_pct = ibc_error_pct
end
print ramp_ibn_ua ramp_ibc_ua ibn_error_pct ibc_error_pct ramp_error_pct
wrdata tree_ramp.txt v(vdd) i(Vsn) i(Vsc)
.endc
.end
