* supply: full scale against VDD from 3.0 V to 3.6 V, and the static supply current
Vdd vdd 0 {vdd}
Iref vdd iref 4u
Xtree iref ibn ibc vdd 0 dac6_unary_tree
Vgnd vss 0 0
Xdac vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ ibn ibc out outb vdd vss dac6_unary
Vout out 0 1.65
Voutb outb 0 1.65

.control
op
let full_scale = -i(vout)
let fs_ua = full_scale * 1e6
let idd_ua = -i(vdd) * 1e6
* IREF (4 uA) comes from VDD here, and the tree draws 39 uA by hand; the array itself draws nothing static
let hand_ua = 4 + 39
let idd_error_pct = 100 * (idd_ua - hand_ua) / hand_ua
print fs_ua idd_ua hand_ua idd_error_pct
dc Vdd 3.0 3.6 0.05
let iout = -i(vout)
meas dc imax max iout
meas dc imin min iout
let fs_change_pct = 100 * (imax - imin) / op1.full_scale
print fs_change_pct
wrdata supply_iout.txt iout
.endc
.end
