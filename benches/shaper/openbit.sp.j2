Shaper half: open code bits under the CH1 peak swing, with CH1 joined to the bus
* written by python -m samsha.benches from benches/shaper/openbit.sp.j2
{% import "shaper/common.j2" as common %}
.param vdd=1.2

vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* CH1 and the bus swing by the CH1 peak at the tone and jump every {{ step_period_ns }} ns by the largest step that
* the bus makes as it joins the next node
vtone tone 0 sin(0 {{ swing }} {{ tone_hz }})
vjump jump tone pulse(-{{ jump }} {{ jump }} 0 0.1n 0.1n {{ step_period_ns / 2 - 0.1 }}n {{ step_period_ns }}n)
vch1 h1 jump {vdd/2}

* ph1 and every part joined, every other switch open, every code bit open
von on 0 {vdd}
voff off 0 0
xn h1 out vcm vdd 0 on off off off off on on on off off off off off off off shaper_network

.control
tran 0.1n {{ stop_us }}u 0 {{ step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata shaper_openbit.txt v(xn.xh.bus) {% for bit in range(bits) %}v(xn.xh.c{{ bit }}) {% endfor %}
.endc

.end
