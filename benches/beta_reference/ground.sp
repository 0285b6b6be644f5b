* ground: full scale with the array's ground 10 mV above and below the reference's, the reference feeding the tree
Vdd vdd 0 {vdd}
Xref iref vdd 0 beta_reference
Xtree iref ibn ibc vdd 0 dac6_unary_tree
Vgnd vss 0 0
Xdac vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ ibn ibc out outb vdd vss dac6_unary
Vout out 0 1.65
Voutb outb 0 1.65

* A cold operating point in HSPICE mode could settle with RS at 22 kV, where the resistor model's voltage
* coefficient leaves it almost open. A 1 Tohm shunt on every node rules that out and adds pA to the loop.
.options rshunt=1e12
.control
op
let middle = -i(Vout)
set middle = "$&middle"
alter Vgnd 0.01
op
let up = -i(Vout)
set up = "$&up"
alter Vgnd -0.01
op
let down = -i(Vout)
let up_pct = 100 * ($up - $middle) / $middle
let down_pct = 100 * (down - $middle) / $middle
let fs_change_pct = abs(up_pct)
if abs(down_pct) > fs_change_pct
  let fs_change_pct = abs(down_pct)
end
print up_pct down_pct fs_change_pct
.endc
.end
