* bias tree feeding one remote bias: IBN, IBC, their supply and ground sensitivity, static supply current
* IREF is ideal here. VSSB is the reference ground and the remote bias sits on its own VSS.
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 4u
Vss vss 0 0
Xtree iref ibn ibc vdd 0 dac6_unary_tree
Vsn ibn ln 0
Vsc ibc lc 0
Xload ln lc vss dac6_unary_remote

.control
op
let ibn_ua = i(Vsn) * 1e6
let ibc_ua = i(Vsc) * 1e6
let supply_ua = -i(Vdd) * 1e6
* main leg 8 uA, VCN feed 1 uA twice, VCP feed 1 uA, IBN 26 uA, IBC 2 uA
let hand_ua = 8 + 1 + 1 + 1 + 26 + 2
let supply_error_pct = 100 * (supply_ua - hand_ua) / hand_ua
print ibn_ua ibc_ua supply_ua hand_ua supply_error_pct
* Vectors stay in their own plot, so the corner-supply values travel on as variables.
set ibn_corner = "$&ibn_ua"
set ibc_corner = "$&ibc_ua"

dc Vdd 3.0 3.6 0.01
meas dc ibn_max max i(Vsn)
meas dc ibn_min min i(Vsn)
meas dc ibc_max max i(Vsc)
meas dc ibc_min min i(Vsc)
let ibn_supply_pct = 1e8 * (ibn_max - ibn_min) / $ibn_corner
let ibc_supply_pct = 1e8 * (ibc_max - ibc_min) / $ibc_corner
print ibn_supply_pct ibc_supply_pct
wrdata tree_supply.txt i(Vsn) i(Vsc)

dc Vss -0.01 0.01 0.01
meas dc gn_max max i(Vsn)
meas dc gn_min min i(Vsn)
meas dc gn_at find i(Vsn) at=0
meas dc gc_max max i(Vsc)
meas dc gc_min min i(Vsc)
meas dc gc_at find i(Vsc) at=0
let ibn_ground_pct = 100 * (gn_max - gn_min) / gn_at
let ibc_ground_pct = 100 * (gc_max - gc_min) / gc_at
print ibn_ground_pct ibc_ground_pct
.endc
.end
