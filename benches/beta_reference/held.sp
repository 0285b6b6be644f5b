* held: full VDD from the zero-current state, every net of the reference's loop held there by .ic (without uic,
* so every piece of an extracted net starts there too), then IREF at 30 us against its operating point
Vdd vdd 0 {vdd}
Xref iref_out vdd 0 beta_reference
Vir iref_out iref 0
Xtree iref ibn ibc vdd 0 dac6_unary_tree
Vss vss 0 0
Vsn ibn ln 0
Vsc ibc lc 0
Xload ln lc vss dac6_unary_remote
.ic v(xref.vga)=0 v(xref.vgn)=0 v(xref.rs)=0 v(xref.vgp)={vdd} v(xref.vcp)={vdd} v(xref.ya)={vdd} v(xref.yo)={vdd}
+ v(iref)=0

* Gear integration, because the trapezoidal rule left IREF 1% to 6% off its operating point for hundreds of
* microseconds after the start, with every node voltage settled
.options method=gear

.control
op
let iref_ua = i(Vir) * 1e6
set iref_on = "$&iref_ua"
tran 20n 30u
meas tran iref_end find i(Vir) at=30u
let end_ua = iref_end * 1e6
let iref_ua = $iref_on
let error_pct = 100 * abs(end_ua / iref_ua - 1)
print iref_ua end_ua error_pct
wrdata held.txt v(vdd) i(Vir)
.endc
.end
