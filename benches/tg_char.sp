Transmission gate tg: on-resistance and charge injection

.param vdd=1.2
.param delta=1m
.param cload=200f

* supply and control
vsupply vdd 0 {vdd}
von en_on 0 {vdd}
voff enb_on 0 0

* on-resistance, tg_n4p8
* each switch sits between two sources delta apart, centred on its test level
va4_low a4_low 0 {0.1 - delta/2}
vb4_low b4_low 0 {0.1 + delta/2}
xn4p8_low a4_low b4_low en_on enb_on vdd 0 tg_n4p8
va4_mid a4_mid 0 {vdd/2 - delta/2}
vb4_mid b4_mid 0 {vdd/2 + delta/2}
xn4p8_mid a4_mid b4_mid en_on enb_on vdd 0 tg_n4p8
va4_high a4_high 0 {vdd - 0.1 - delta/2}
vb4_high b4_high 0 {vdd - 0.1 + delta/2}
xn4p8_high a4_high b4_high en_on enb_on vdd 0 tg_n4p8

* on-resistance, tg_n12p24
va12_low a12_low 0 {0.1 - delta/2}
vb12_low b12_low 0 {0.1 + delta/2}
xn12p24_low a12_low b12_low en_on enb_on vdd 0 tg_n12p24
va12_mid a12_mid 0 {vdd/2 - delta/2}
vb12_mid b12_mid 0 {vdd/2 + delta/2}
xn12p24_mid a12_mid b12_mid en_on enb_on vdd 0 tg_n12p24
va12_high a12_high 0 {vdd - 0.1 - delta/2}
vb12_high b12_high 0 {vdd - 0.1 + delta/2}
xn12p24_high a12_high b12_high en_on enb_on vdd 0 tg_n12p24

* on-resistance, tg_n36p72
va36_low a36_low 0 {0.1 - delta/2}
vb36_low b36_low 0 {0.1 + delta/2}
xn36p72_low a36_low b36_low en_on enb_on vdd 0 tg_n36p72
va36_mid a36_mid 0 {vdd/2 - delta/2}
vb36_mid b36_mid 0 {vdd/2 + delta/2}
xn36p72_mid a36_mid b36_mid en_on enb_on vdd 0 tg_n36p72
va36_high a36_high 0 {vdd - 0.1 - delta/2}
vb36_high b36_high 0 {vdd - 0.1 + delta/2}
xn36p72_high a36_high b36_high en_on enb_on vdd 0 tg_n36p72

* on-resistance, tg_n24p48
va24_low a24_low 0 {0.1 - delta/2}
vb24_low b24_low 0 {0.1 + delta/2}
xn24p48_low a24_low b24_low en_on enb_on vdd 0 tg_n24p48
va24_mid a24_mid 0 {vdd/2 - delta/2}
vb24_mid b24_mid 0 {vdd/2 + delta/2}
xn24p48_mid a24_mid b24_mid en_on enb_on vdd 0 tg_n24p48
va24_high a24_high 0 {vdd - 0.1 - delta/2}
vb24_high b24_high 0 {vdd - 0.1 + delta/2}
xn24p48_high a24_high b24_high en_on enb_on vdd 0 tg_n24p48

* on-resistance, tg_n20p40
va20_low a20_low 0 {0.1 - delta/2}
vb20_low b20_low 0 {0.1 + delta/2}
xn20p40_low a20_low b20_low en_on enb_on vdd 0 tg_n20p40
va20_mid a20_mid 0 {vdd/2 - delta/2}
vb20_mid b20_mid 0 {vdd/2 + delta/2}
xn20p40_mid a20_mid b20_mid en_on enb_on vdd 0 tg_n20p40
va20_high a20_high 0 {vdd - 0.1 - delta/2}
vb20_high b20_high 0 {vdd - 0.1 + delta/2}
xn20p40_high a20_high b20_high en_on enb_on vdd 0 tg_n20p40

* charge injection
* en falls and enb rises, each as a 100 ps ramp from 1 ns, while a is held at mid-rail
ven en_edge 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
venb enb_edge 0 pwl(0 0 1n 0 1.1n {vdd})
vmid mid 0 {vdd/2}
xn4p8_inj mid load4 en_edge enb_edge vdd 0 tg_n4p8
cload4 load4 0 {cload}
xn12p24_inj mid load12 en_edge enb_edge vdd 0 tg_n12p24
cload12 load12 0 {cload}
xn36p72_inj mid load36 en_edge enb_edge vdd 0 tg_n36p72
cload36 load36 0 {cload}
xn24p48_inj mid load24 en_edge enb_edge vdd 0 tg_n24p48
cload24 load24 0 {cload}
xn20p40_inj mid load20 en_edge enb_edge vdd 0 tg_n20p40
cload20 load20 0 {cload}

.control
op

* on-resistance in ohm
let n4p8_ron_low_ohm = (v(b4_low) - v(a4_low)) / -i(vb4_low)
let n4p8_ron_mid_ohm = (v(b4_mid) - v(a4_mid)) / -i(vb4_mid)
let n4p8_ron_high_ohm = (v(b4_high) - v(a4_high)) / -i(vb4_high)
let n12p24_ron_low_ohm = (v(b12_low) - v(a12_low)) / -i(vb12_low)
let n12p24_ron_mid_ohm = (v(b12_mid) - v(a12_mid)) / -i(vb12_mid)
let n12p24_ron_high_ohm = (v(b12_high) - v(a12_high)) / -i(vb12_high)
let n36p72_ron_low_ohm = (v(b36_low) - v(a36_low)) / -i(vb36_low)
let n36p72_ron_mid_ohm = (v(b36_mid) - v(a36_mid)) / -i(vb36_mid)
let n36p72_ron_high_ohm = (v(b36_high) - v(a36_high)) / -i(vb36_high)
let n24p48_ron_low_ohm = (v(b24_low) - v(a24_low)) / -i(vb24_low)
let n24p48_ron_mid_ohm = (v(b24_mid) - v(a24_mid)) / -i(vb24_mid)
let n24p48_ron_high_ohm = (v(b24_high) - v(a24_high)) / -i(vb24_high)
let n20p40_ron_low_ohm = (v(b20_low) - v(a20_low)) / -i(vb20_low)
let n20p40_ron_mid_ohm = (v(b20_mid) - v(a20_mid)) / -i(vb20_mid)
let n20p40_ron_high_ohm = (v(b20_high) - v(a20_high)) / -i(vb20_high)
print n4p8_ron_low_ohm n4p8_ron_mid_ohm n4p8_ron_high_ohm
print n12p24_ron_low_ohm n12p24_ron_mid_ohm n12p24_ron_high_ohm
print n36p72_ron_low_ohm n36p72_ron_mid_ohm n36p72_ron_high_ohm
print n24p48_ron_low_ohm n24p48_ron_mid_ohm n24p48_ron_high_ohm
print n20p40_ron_low_ohm n20p40_ron_mid_ohm n20p40_ron_high_ohm

tran 1p 2.2n 0 2p

* load step 1 ns after the edge
meas tran n4p8_load_before_v find v(load4) at=0.9n
meas tran n4p8_load_after_v find v(load4) at=2.1n
meas tran n12p24_load_before_v find v(load12) at=0.9n
meas tran n12p24_load_after_v find v(load12) at=2.1n
meas tran n36p72_load_before_v find v(load36) at=0.9n
meas tran n36p72_load_after_v find v(load36) at=2.1n
meas tran n24p48_load_before_v find v(load24) at=0.9n
meas tran n24p48_load_after_v find v(load24) at=2.1n
meas tran n20p40_load_before_v find v(load20) at=0.9n
meas tran n20p40_load_after_v find v(load20) at=2.1n

* injected charge in fC, positive where the load voltage rises
let n4p8_qinj_fc = (n4p8_load_after_v - n4p8_load_before_v) * @cload4[capacitance] * 1e15
let n12p24_qinj_fc = (n12p24_load_after_v - n12p24_load_before_v) * @cload12[capacitance] * 1e15
let n36p72_qinj_fc = (n36p72_load_after_v - n36p72_load_before_v) * @cload36[capacitance] * 1e15
let n24p48_qinj_fc = (n24p48_load_after_v - n24p48_load_before_v) * @cload24[capacitance] * 1e15
let n20p40_qinj_fc = (n20p40_load_after_v - n20p40_load_before_v) * @cload20[capacitance] * 1e15
print n4p8_qinj_fc n12p24_qinj_fc
print n36p72_qinj_fc n24p48_qinj_fc n20p40_qinj_fc
.endc

.end
