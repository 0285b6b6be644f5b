* dip: VDD steady at the corner supply, down to 1 V for 10 us and back, every node starting at its operating point, then IREF 40 us after the recovery against its operating point
Vdd vdd 0 pwl(0 {vdd} 10u {vdd} 11u 1.0 21u 1.0 22u {vdd})
Xref iref_out vdd 0 beta_reference
Vir iref_out iref 0
Xtree iref ibn ibc vdd 0 dac6_unary_tree
Vss vss 0 0
Vsn ibn ln 0
Vsc ibc lc 0
Xload ln lc vss dac6_unary_remote
* The same chain on a steady supply gives, in the operating point, the current that the ramped one must reach
Vdd_on vdd_on 0 {vdd}
Xref_on iref_out_on vdd_on 0 beta_reference
Vir_on iref_out_on iref_on 0
Xtree_on iref_on ibn_on ibc_on vdd_on 0 dac6_unary_tree
Vsn_on ibn_on ln_on 0
Vsc_on ibc_on lc_on 0
Xload_on ln_on lc_on vss dac6_unary_remote

* Gear integration, because the trapezoidal rule left IREF 1% to 6% off its operating point for hundreds of
* microseconds after the start, with every node voltage settled
.options method=gear

.control
op
let iref_ua = i(Vir_on) * 1e6
set iref_on = "$&iref_ua"
tran 20n 62u
meas tran iref_end find i(Vir) at=62u
let end_ua = iref_end * 1e6
let iref_ua = $iref_on
let error_pct = 100 * abs(end_ua / iref_ua - 1)
print iref_ua end_ua error_pct
wrdata dip.txt v(vdd) i(Vir)
.endc
.end
