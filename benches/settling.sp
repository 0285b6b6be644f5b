* settling: every T steps together from code 0 to 63 and back
* IOUT and IOUTB are held at 1.65 V by ideal sources. Each edge is read on the output that carries the current after it.
* Gear integration, because trapezoidal integration leaves I(Vout) alternating between time points.
* trtol is 0.01 against the default of 7, so that the truncation error sets the step at the sub-nanosecond edges.
.options method=gear trtol=0.01
Vdd vdd 0 {vdd}
Iref vdd iref 4u
Xtree iref ibn ibc vdd 0 dac6_unary_tree
Vgnd vss 0 0
Vstep step 0 PWL(0 0 100n 0 100.2n {vdd} 1100n {vdd} 1100.2n 0)
Xdac step step step step step step step step step step step step step step step step step step step step step
+ step step step step step step step step step step step step step step step step step step step step step
+ step step step step step step step step step step step step step step step step step step step step step
+ ibn ibc out outb vdd vss dac6_unary
Vout out 0 1.65
Voutb outb 0 1.65

.control
* The step may grow to 1 ns away from the edges, which are breakpoints; the figures moved under 0.4%.
tran 0.1n 2100n 0 1n
let iout = -i(vout)
let ioutb = -i(voutb)
let now = time

* FINAL VALUES, the last 200 ns of each 1 us phase
meas tran iout_full avg iout from=900n to=1100n
meas tran iout_zero avg iout from=1900n to=2100n
meas tran ioutb_full avg ioutb from=900n to=1100n
meas tran ioutb_zero avg ioutb from=1900n to=2100n

* RISING EDGE ON IOUT
let rise_band = 0.5 * (iout_full - iout_zero) / 63
let rise_error = abs(iout - iout_full)
meas tran rise_last when rise_error=rise_band cross=last from=100n to=1100n

* FALLING EDGE ON IOUTB
let fall_band = 0.5 * (ioutb_zero - ioutb_full) / 63
let fall_error = abs(ioutb - ioutb_zero)
meas tran fall_last when fall_error=fall_band cross=last from=1100n to=2100n

* The settled point must lie in the first half of its phase, so that the final value is read at least 300 ns later.
* These two measures find it again only there and fail otherwise.
meas tran rise_end when now=$&rise_last from=100n to=600n
meas tran fall_end when now=$&fall_last from=1100n to=1600n
let rise_ns = (rise_end - 100n) * 1e9
let fall_ns = (fall_end - 1100n) * 1e9
let settle_ns = rise_ns
if fall_ns > settle_ns
  let settle_ns = fall_ns
end

* BIAS KICK, peak move of VBN and VBC from their values just before each edge
meas tran vbn_rise_base find v(ibn) at=100n
meas tran vbn_fall_base find v(ibn) at=1100n
meas tran vbc_rise_base find v(ibc) at=100n
meas tran vbc_fall_base find v(ibc) at=1100n
let vbn_rise_move = abs(v(ibn) - vbn_rise_base)
let vbn_fall_move = abs(v(ibn) - vbn_fall_base)
let vbc_rise_move = abs(v(ibc) - vbc_rise_base)
let vbc_fall_move = abs(v(ibc) - vbc_fall_base)
meas tran vbn_rise_peak max vbn_rise_move from=100n to=1100n
meas tran vbn_fall_peak max vbn_fall_move from=1100n to=2100n
meas tran vbc_rise_peak max vbc_rise_move from=100n to=1100n
meas tran vbc_fall_peak max vbc_fall_move from=1100n to=2100n
let kick_vbn_mv = 1000 * vbn_rise_peak
if vbn_fall_peak > vbn_rise_peak
  let kick_vbn_mv = 1000 * vbn_fall_peak
end
let kick_vbc_mv = 1000 * vbc_rise_peak
if vbc_fall_peak > vbc_rise_peak
  let kick_vbc_mv = 1000 * vbc_fall_peak
end
let bias_kick_mv = kick_vbn_mv
if kick_vbc_mv > bias_kick_mv
  let bias_kick_mv = kick_vbc_mv
end

print rise_ns fall_ns settle_ns kick_vbn_mv kick_vbc_mv bias_kick_mv
* WAVEFORM, for the datasheet's plot
wrdata settling_iout.txt iout ioutb
.endc
.end
