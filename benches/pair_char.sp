Differential pairs pair_n8 and pair_p16: input offset and gm

.param vdd=1.2
.param ibias=5u

* at the default reltol of 1e-3 a diode-connected side may stop 0.3 mV from its current,
* which is a third of the pMOS pair's offset sigma
.option reltol=1e-6 vntol=1e-9

vsupply vdd 0 {vdd}

* 5 uA a side puts both pairs near weak inversion, where gm per unit current is highest.
* each device alone then passes the 55 uS a half that the gm-cell needs for its noise,
* and a pseudo-differential cell of two such halves draws 10 uA

* offset, pair_n8
* each side is diode-connected and fed 5 uA, so the gate voltages differ by the offset alone
in8a vdd n8a {ibias}
in8b vdd n8b {ibias}
xn8_offset n8a n8b n8a n8b 0 0 pair_n8

* gm, pair_n8
* drains and gates follow side a of the offset copy, so each side of this copy runs at 5 uA
en8_drain n8_drain 0 n8a 0 1
en8_gate n8_gate_dc 0 n8a 0 1
vn8_ac n8_gate n8_gate_dc dc 0 ac 1
xn8_gm n8_drain n8_drain n8_gate n8_gate 0 0 pair_n8

* offset, pair_p16, with s and b at vdd
ip16a p16a 0 {ibias}
ip16b p16b 0 {ibias}
xp16_offset p16a p16b p16a p16b vdd vdd pair_p16

* gm, pair_p16
ep16_drain p16_drain 0 p16a 0 1
ep16_gate p16_gate_dc 0 p16a 0 1
vp16_ac p16_gate p16_gate_dc dc 0 ac 1
xp16_gm p16_drain p16_drain p16_gate p16_gate vdd vdd pair_p16

* a start near the answer, because from 0 V the diode-connected sides are off and the
* operating point at ff needs gmin stepping
.nodeset v(n8a)=0.3 v(n8b)=0.3 v(p16a)={vdd-0.4} v(p16b)={vdd-0.4}

.control
op

* offset in mV, gate of side a less gate of side b
let n8_offset_mv = 1000 * (v(n8a) - v(n8b))
let p16_offset_mv = 1000 * (v(p16a) - v(p16b))
print n8_offset_mv p16_offset_mv

ac lin 1 1k 1k

* gm in uS of one side, the mean of both
* for both types the current of the drain source falls as the gate rises
let n8_gm_us = -real(i(en8_drain)) / 2 * 1e6
let p16_gm_us = -real(i(ep16_drain)) / 2 * 1e6
print n8_gm_us p16_gm_us
.endc

.end
