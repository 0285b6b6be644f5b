* ground: full scale with the array's ground 10 mV above and below the bias reference's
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
dc Vgnd -0.01 0.01 0.005
let iout = -i(vout)
let up_pct = 100 * (iout[4] - iout[2]) / iout[2]
let down_pct = 100 * (iout[0] - iout[2]) / iout[2]
let fs_change_pct = abs(up_pct)
if abs(down_pct) > fs_change_pct
  let fs_change_pct = abs(down_pct)
end
print up_pct down_pct fs_change_pct
.endc
.end
