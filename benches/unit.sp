* unit cell with its remote bias, output swept over the compliance range
* IBN and IBC are ideal here, in place of the bias tree, one unit current for each of the 26 remote copies on IBN
Vdd vdd 0 {vdd}
Ibn vdd ibn 26u
Ibc vdd ibc 2u
Xbias ibn ibc 0 dac6_unary_remote
Xunit t ibn ibc out outb vdd 0 dac6_unary_unit
Vt t 0 {vdd}
Vout out 0 1.65
Voutb outb 0 1.65

.control
op
let iout_ua = -i(vout) * 1e6
let ioutb_ua = -i(voutb) * 1e6
print iout_ua ioutb_ua
dc Vout 0.8 2.5 0.01
let iout = -i(vout)
meas dc imax max iout
meas dc imin min iout
meas dc imid find iout at=1.65
let fs_change_pct = 100 * (imax - imin) / imid
print fs_change_pct
wrdata unit_iv.txt iout
alter Vt dc 0
op
let steered_ua = -i(voutb) * 1e6
let leak_ua = -i(vout) * 1e6
print steered_ua leak_ua
.endc
.end
