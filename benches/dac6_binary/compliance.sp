* compliance: full scale against the output voltage from 0.8 V to 2.5 V
Vdd vdd 0 {vdd}
Iref vdd iref 4u
Xtree iref ibn ibc vdd 0 dac6_binary_tree
Vgnd vss 0 0
Xdac vdd vdd vdd vdd vdd vdd ibn ibc out outb vdd vss dac6_binary
Vout out 0 1.65
Voutb outb 0 1.65

.control
dc Vout 0.8 2.5 0.05
let iout = -i(vout)
meas dc imax max iout
meas dc imin min iout
meas dc imid find iout at=1.65
let fs_change_pct = 100 * (imax - imin) / imid
print fs_change_pct
wrdata compliance_iout.txt iout
.endc
.end
