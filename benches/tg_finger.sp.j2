Conduction of one closed sg13_lv_nmos and sg13_lv_pmos finger against its width at corner {{ corner }}
* written by python -m samsha.fingers from benches/tg_finger.sp.j2
.lib cornerMOSlv.lib {{ section }}
.temp {{ temp }}

.param vdd={{ vdd }}
.param delta=1m

vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
{% for level in levels %}{% for width in widths %}
* {{ width }} um at {{ level.volts }} V, a and b delta apart about the level
van_{{ width }}_{{ level.tag }} an_{{ width }}_{{ level.tag }} 0 {{ '{' }}{{ level.volts }} - delta/2{{ '}' }}
vbn_{{ width }}_{{ level.tag }} bn_{{ width }}_{{ level.tag }} 0 {{ '{' }}{{ level.volts }} + delta/2{{ '}' }}
xn_{{ width }}_{{ level.tag }} an_{{ width }}_{{ level.tag }} on bn_{{ width }}_{{ level.tag }} 0 sg13_lv_nmos w={{ width }}u l=0.13u ng=1 m=1
vap_{{ width }}_{{ level.tag }} ap_{{ width }}_{{ level.tag }} 0 {{ '{' }}{{ level.volts }} - delta/2{{ '}' }}
vbp_{{ width }}_{{ level.tag }} bp_{{ width }}_{{ level.tag }} 0 {{ '{' }}{{ level.volts }} + delta/2{{ '}' }}
xp_{{ width }}_{{ level.tag }} ap_{{ width }}_{{ level.tag }} off bp_{{ width }}_{{ level.tag }} vdd sg13_lv_pmos w={{ width }}u l=0.13u ng=1 m=1
{% endfor %}{% endfor %}
.control
set num_threads=1
op

* conduction in uS (nA per mV). Half the difference of the a and b currents is taken, so that
* leakage to the gate and the body, which both terminals carry alike, cancels
{% for level in levels %}{% for width in widths %}{% for device in ('n', 'p') %}
let {{ device }}_{{ width }}_{{ level.tag }}_us = (i(va{{ device }}_{{ width }}_{{ level.tag }}) - i(vb{{ device }}_{{ width }}_{{ level.tag }})) / 2 / (v(b{{ device }}_{{ width }}_{{ level.tag }}) - v(a{{ device }}_{{ width }}_{{ level.tag }})) * 1e6
print {{ device }}_{{ width }}_{{ level.tag }}_us
{% endfor %}{% endfor %}{% endfor %}
.endc

.end
