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

* charge injection
* en falls and enb rises, each as a 100 ps ramp from 1 ns, while a is held at mid-rail
ven en_edge 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
venb enb_edge 0 pwl(0 0 1n 0 1.1n {vdd})
vmid mid 0 {vdd/2}
xn4p8_inj mid load4 en_edge enb_edge vdd 0 tg_n4p8
cload4 load4 0 {cload}
xn12p24_inj mid load12 en_edge enb_edge vdd 0 tg_n12p24
cload12 load12 0 {cload}

.control
op

* on-resistance in ohm
let n4p8_ron_low_ohm = (v(b4_low) - v(a4_low)) / -i(vb4_low)
let n4p8_ron_mid_ohm = (v(b4_mid) - v(a4_mid)) / -i(vb4_mid)
let n4p8_ron_high_ohm = (v(b4_high) - v(a4_high)) / -i(vb4_high)
let n12p24_ron_low_ohm = (v(b12_low) - v(a12_low)) / -i(vb12_low)
let n12p24_ron_mid_ohm = (v(b12_mid) - v(a12_mid)) / -i(vb12_mid)
let n12p24_ron_high_ohm = (v(b12_high) - v(a12_high)) / -i(vb12_high)
print n4p8_ron_low_ohm n4p8_ron_mid_ohm n4p8_ron_high_ohm
print n12p24_ron_low_ohm n12p24_ron_mid_ohm n12p24_ron_high_ohm

tran 1p 2.2n 0 2p

* load step 1 ns after the edge
meas tran n4p8_load_before_v find v(load4) at=0.9n
meas tran n4p8_load_after_v find v(load4) at=2.1n
meas tran n12p24_load_before_v find v(load12) at=0.9n
meas tran n12p24_load_after_v find v(load12) at=2.1n

* injected charge in fC, positive where the load voltage rises
let n4p8_qinj_fc = (n4p8_load_after_v - n4p8_load_before_v) * @cload4[capacitance] * 1e15
let n12p24_qinj_fc = (n12p24_load_after_v - n12p24_load_before_v) * @cload12[capacitance] * 1e15
print n4p8_qinj_fc n12p24_qinj_fc
.endc

.end
