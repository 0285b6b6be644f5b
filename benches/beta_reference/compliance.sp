* compliance: full scale against the output voltage from 0.8 V to 2.5 V, the reference feeding the tree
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
let middle = -i(Vout) * 1e6
set middle = "$&middle"
* One operating point a step, each from the last: a DC sweep in HSPICE mode starts every point cold.
* Steps of 0.1 V halve the cost of the 0.05 V of the DAC's own bench.
set high = 0
set low = 1e9
* The points are kept in vectors of the constants plot, which outlives each operating point's plot
setplot const
let sweep = vector(18)
let curve = vector(18)
let point = 0
foreach value 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5
  alter Vout $value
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
let fs_change_pct = 100 * ($high - $low) / $middle
print fs_change_pct
* CURVE, for the datasheet's plot
setplot const
setscale sweep
wrdata compliance_iout.txt curve
.endc
.end
