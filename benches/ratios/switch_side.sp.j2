Capacitance of one side of an open {{ device }} at corner {{ corner }}, the other side and the gate held
* written by python -m samsha.ratios from benches/ratios/switch_side.sp.j2
.lib cornerMOSlv.lib {{ section }}
.temp {{ temp }}

.param vdd={{ vdd }}
.param level={{ level }}

vdd vdd 0 {vdd}
vgate gate 0 {{ '{vdd}' if device == 'sg13_lv_pmos' else '0' }}
vside side 0 dc {level} ac 1{% if ramp %} pwl(0 {level} 10n {level} 20n {level + {{ ramp }}}){% endif %}
vother other 0 {level}
xd side gate other {{ 'vdd' if device == 'sg13_lv_pmos' else '0' }} {{ device }} w={{ width }}u l=0.13u ng={{ fingers }} m=1

.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
let side_f = -imag(i(vside))/(2*pi*{{ frequency }})
print side_f
{% if ramp %}
* second reading: the charge that a small ramp of the side draws
tran 10p 30n
let charge = -integ(i(vside))
meas tran drawn find charge at=25n
let ramp_f = drawn/{{ ramp }}
print ramp_f
{% endif %}
.endc

.end
