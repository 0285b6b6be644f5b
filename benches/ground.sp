* ground: full scale with the array's ground 10 mV above and below the bias reference's
* Nodesets on the tree, seeded in .control
.param seed_iref=0 seed_ibn=0 seed_ibc=0 seed_xin=0 seed_xleg=0 seed_fn=0 seed_vcp=0 seed_vcn=0 seed_vgp=0 seed_yp=0 seed_ybn1=0 seed_ybc1=0
.nodeset v(iref)={seed_iref} v(ibn)={seed_ibn} v(ibc)={seed_ibc} v(xtree.xin)={seed_xin} v(xtree.xleg)={seed_xleg} v(xtree.fn)={seed_fn} v(xtree.vcp)={seed_vcp} v(xtree.vcn)={seed_vcn} v(xtree.vgp)={seed_vgp} v(xtree.yp)={seed_yp} v(xtree.ybn1)={seed_ybn1} v(xtree.ybc1)={seed_ybc1}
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
* In HSPICE mode ngspice solves each DC point from a cold start, where the tree's cascoded legs
* need gmin stepping; the operating point seeds nodesets on the tree's nets, so each point converges directly.
op
let seed_iref = v(iref)
alterparam seed_iref = $&seed_iref
let seed_ibn = v(ibn)
alterparam seed_ibn = $&seed_ibn
let seed_ibc = v(ibc)
alterparam seed_ibc = $&seed_ibc
let seed_xin = v(xtree.xin)
alterparam seed_xin = $&seed_xin
let seed_xleg = v(xtree.xleg)
alterparam seed_xleg = $&seed_xleg
let seed_fn = v(xtree.fn)
alterparam seed_fn = $&seed_fn
let seed_vcp = v(xtree.vcp)
alterparam seed_vcp = $&seed_vcp
let seed_vcn = v(xtree.vcn)
alterparam seed_vcn = $&seed_vcn
let seed_vgp = v(xtree.vgp)
alterparam seed_vgp = $&seed_vgp
let seed_yp = v(xtree.yp)
alterparam seed_yp = $&seed_yp
let seed_ybn1 = v(xtree.ybn1)
alterparam seed_ybn1 = $&seed_ybn1
let seed_ybc1 = v(xtree.ybc1)
alterparam seed_ybc1 = $&seed_ybc1
reset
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
