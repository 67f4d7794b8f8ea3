gm-cell start-up from a supply ramp on the real CH1 load, with start held for {{ long_start_us }} us
* written by python -m samsha.benches from benches/gmcell/start.sp.j2 and samsha.schedule
{% import "gmcell/common.j2" as common with context %}
.param vdd=1.2

* the cell and its load take their supply from vramp, which rises from 0 V in {{ ramp_us }} us, and start rises
* with it
vramp vdd_ramp 0 pwl(0 0 {{ ramp_us }}u {vdd})

{{ common.phases(sources) }}
vstart start 0 pwl(0 0 {{ ramp_us }}u {vdd} {{ long_start_us }}u {vdd} {{ long_start_us + 0.001 }}u 0)

vin in 0 {vdd/2}

{{ common.load_common(code_bits) }}

xramp in in outp outn vcm start ph2 ph2b ph4 ph4b vdd_ramp 0 gmcell
{{ common.load("", "outp", "outn", "vcm", "vdd_ramp", "start") }}

.control
save v(outp) v(outn) v(out4p) v(out4n) v(vdd_ramp) {{ start_nodes | join(" ") }}
tran 0.1n {{ start_stop_us }}u 0 {{ step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata gmcell_start.txt v(outp) v(outn) v(out4p) v(out4n) v(vdd_ramp) {{ start_nodes | join(" ") }}
.endc

.end
