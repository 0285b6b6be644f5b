* settling: every T steps together from code 0 to 63 and back
* IOUT and IOUTB are held at 1.65 V by ideal sources, so the figure is the settling of the output current itself
Vdd vdd 0 {vdd}
Iref vdd iref 4u
Xtree iref ibn ibc vdd 0 bias_tree
Vgnd vss 0 0
Vstep step 0 PWL(0 0 100n 0 100.2n {vdd} 600n {vdd} 600.2n 0)
Xdac step step step step step step step step step step step step step step step step step step step step step
+ step step step step step step step step step step step step step step step step step step step step step
+ step step step step step step step step step step step step step step step step step step step step step
+ ibn ibc out outb vdd vss dac6_unary
Vout out 0 1.65
Voutb outb 0 1.65

.control
tran 0.1n 1100n
let iout = -i(vout)
meas tran high avg iout from=500n to=600n
meas tran low avg iout from=1000n to=1100n
let band = 0.5 * (high - low) / 63
let rise_error = abs(iout - high)
let fall_error = abs(iout - low)
meas tran rise_end when rise_error=band cross=last from=100n to=600n
meas tran fall_end when fall_error=band cross=last from=600n to=1100n
let rise_ns = (rise_end - 100n) * 1e9
let fall_ns = (fall_end - 600n) * 1e9
let settle_ns = rise_ns
if fall_ns > settle_ns
  let settle_ns = fall_ns
end
print rise_ns fall_ns settle_ns
.endc
.end
