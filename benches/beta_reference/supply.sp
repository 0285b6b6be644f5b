* supply: full scale against VDD from 3.0 V to 3.6 V, with the reference feeding the tree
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
let full_scale = -i(Vout)
let fs_ua = full_scale * 1e6
print fs_ua
set fs_corner = "$&fs_ua"
* One operating point a step, each from the last: a DC sweep in HSPICE mode starts every point cold
set high = 0
set low = 1e9
* The points are kept in vectors of the constants plot, which outlives each operating point's plot
setplot const
let sweep = vector(13)
let curve = vector(13)
let point = 0
foreach value 3.00 3.05 3.10 3.15 3.20 3.25 3.30 3.35 3.40 3.45 3.50 3.55 3.60
  alter Vdd $value
  op
  let sweep[point] = $value
  let curve[point] = -i(Vout)
  let point = point + 1
  let here = -i(Vout) * 1e6
  if here > $high
    set high = "$&here"
  end
  if here < $low
    set low = "$&here"
  end
end
let fs_change_pct = 100 * ($high - $low) / $fs_corner
print fs_change_pct
* CURVE, for the datasheet's plot
setplot const
setscale sweep
wrdata supply_iout.txt curve
.endc
.end
