Shaper half: charge injection on the history nodes at a common-mode level of {{ level }} V from vdd/2
* written by python -m samsha.benches from benches/shaper/history.sp.j2 and samsha.schedule
{% import "shaper/common.j2" as common %}
.param vdd=1.2

vsupply vdd 0 {vdd}
* the network has no signal, so every node sits on this level but for what the switches inject
vcm vcm 0 {vdd/2 + {{ level }}}
vcm1 h1 0 {vdd/2 + {{ level }}}

{{ common.phases(sources) }}
{{ common.code(code_bits) }}

{{ common.network("h1", "out", "vcm") }}

.control
save {{ nodes | join(" ") }} v(vcm)
tran 0.01n {{ stop_us }}u 0 {{ step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata shaper_history.txt {{ nodes | join(" ") }} v(vcm)
.endc

.end
