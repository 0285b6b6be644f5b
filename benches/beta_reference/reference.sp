* reference: IREF into the bias tree at the corner supply, its change over the supply, and the start-up current
* The start-up's sense node S is tied to VSSB by a 0 V source. With the loop on S already sits within
* microvolts of VSSB, so the source takes the current of the pull-up MS2 without moving anything.
Vdd vdd 0 {vdd}
Xref iref_out vdd 0 beta_reference
Vir iref_out iref 0
Xtree iref ibn ibc vdd 0 dac6_unary_tree
Vss vss 0 0
Vsn ibn ln 0
Vsc ibc lc 0
Xload ln lc vss dac6_unary_remote
Vs xref.s 0 0

* A cold operating point in HSPICE mode could settle with RS at 22 kV, where the resistor model's voltage
* coefficient leaves it almost open. A 1 Tohm shunt on every node rules that out and adds pA to the loop.
.options rshunt=1e12
.control
op
let iref_ua = i(Vir) * 1e6
let start_up_pct = 100 * abs(i(Vs)) / i(Vir)
print iref_ua start_up_pct
set iref_corner = "$&iref_ua"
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
  let curve[point] = i(Vir)
  let point = point + 1
  let here = i(Vir) * 1e6
  if here > $high
    set high = "$&here"
  end
  if here < $low
    set low = "$&here"
  end
end
let iref_supply_pct = 100 * ($high - $low) / $iref_corner
print iref_supply_pct
* CURVE, for the datasheet's plot
setplot const
setscale sweep
wrdata reference_supply.txt curve
.endc
.end
