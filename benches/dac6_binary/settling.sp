* settling: every B steps together from code 0 to 63 and back, then the major carry from code 31 to 32 and back
* IOUT and IOUTB are held at 1.65 V by ideal sources. Each full-scale edge is read on the output that carries the current after it.
* Gear integration, because trapezoidal integration leaves I(Vout) alternating between time points.
* trtol is 0.01 against the default of 7, because the carry spike of over 300 LSB lasts under a nanosecond.
* At the default the largest step had to stay at 0.1 ns for the carry areas to hold at half the step.
.options method=gear trtol=0.01
Vdd vdd 0 {vdd}
Iref vdd iref 4u
Xtree iref ibn ibc vdd 0 dac6_binary_tree
Vgnd vss 0 0
* B[4:0] and B[5] share the full-scale edges at 100 ns and 1100 ns, and swap at 2400 ns and 2700 ns with the same edge
Vlow low 0 PWL(0 0 100n 0 100.2n {vdd} 1100n {vdd} 1100.2n 0 2100n 0 2100.2n {vdd} 2400n {vdd} 2400.2n 0 2700n 0 2700.2n {vdd})
Vhigh high 0 PWL(0 0 100n 0 100.2n {vdd} 1100n {vdd} 1100.2n 0 2400n 0 2400.2n {vdd} 2700n {vdd} 2700.2n 0)
Xdac low low low low low high ibn ibc out outb vdd vss dac6_binary
Vout out 0 1.65
Voutb outb 0 1.65

.control
* The step may grow to 1 ns away from the edges, and near them it is set by the truncation error.
tran 0.1n 3000n 0 1n
let iout = -i(vout)
let ioutb = -i(voutb)
let now = time

* FINAL VALUES, the last 200 ns of each full-scale phase and the last 100 ns of each carry phase
meas tran iout_full avg iout from=900n to=1100n
meas tran iout_zero avg iout from=1900n to=2100n
meas tran ioutb_full avg ioutb from=900n to=1100n
meas tran ioutb_zero avg ioutb from=1900n to=2100n
meas tran iout_32 avg iout from=2600n to=2700n
meas tran iout_31 avg iout from=2900n to=3000n
let lsb = (iout_full - iout_zero) / 63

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

* AREAS ON IOUT, in LSB ns over the 300 ns after each full-scale edge and the 200 ns after each carry edge
let rise_error_lsb = (iout - iout_full) / lsb
let fall_error_lsb = (iout - iout_zero) / lsb
meas tran rise_area integ rise_error_lsb from=100n to=400n
meas tran fall_area integ fall_error_lsb from=1100n to=1400n
let rise_area_lsb_ns = rise_area * 1e9
let fall_area_lsb_ns = fall_area * 1e9

* MAJOR CARRY ON IOUT
let up_error = (iout - iout_32) / lsb
let down_error = (iout - iout_31) / lsb
let up_size = abs(up_error)
let down_size = abs(down_error)
meas tran up_peak max up_size from=2400n to=2600n
meas tran down_peak max down_size from=2700n to=2900n
meas tran up_area integ up_error from=2400n to=2600n
meas tran down_area integ down_error from=2700n to=2900n
meas tran up_last when up_size=0.5 cross=last from=2400n to=2700n
meas tran down_last when down_size=0.5 cross=last from=2700n to=3000n

* The carry must settle to 0.5 LSB within 150 ns, so that the area's window holds the whole glitch. These two
* measures find the settled point again only there and fail otherwise, also on a run cut short, where avg,
* max and integ read 0. A carry that never leaves the band fails too.
meas tran up_end when now=$&up_last from=2400n to=2550n
meas tran down_end when now=$&down_last from=2700n to=2850n
let carry_up_ns = (up_end - 2400n) * 1e9
let carry_down_ns = (down_end - 2700n) * 1e9
let glitch_up_lsb = up_peak
let glitch_down_lsb = down_peak
let glitch_up_lsb_ns = up_area * 1e9
let glitch_down_lsb_ns = down_area * 1e9
let glitch_peak_lsb = glitch_up_lsb
if glitch_down_lsb > glitch_peak_lsb
  let glitch_peak_lsb = glitch_down_lsb
end
let glitch_area_lsb_ns = abs(glitch_up_lsb_ns)
if abs(glitch_down_lsb_ns) > glitch_area_lsb_ns
  let glitch_area_lsb_ns = abs(glitch_down_lsb_ns)
end

* BIAS KICK, peak move of VBN and VBC from their values just before each full-scale edge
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
print rise_area_lsb_ns fall_area_lsb_ns
print carry_up_ns carry_down_ns glitch_up_lsb glitch_down_lsb glitch_peak_lsb glitch_up_lsb_ns glitch_down_lsb_ns glitch_area_lsb_ns
* WAVEFORM, for the datasheet's plot
wrdata settling_iout.txt iout ioutb
.endc
.end
