gm-cell start-up from a supply ramp on the real CH1 load, against a cell on a steady supply
* written by python -m samsha.benches from benches/gmcell/start.sp.j2 and samsha.schedule
{% import "gmcell/common.j2" as common %}
.param vdd=1.2

* the ramped cell and its load take their supply from vramp, which rises from 0 V in {{ ramp_us }} us
vramp vdd_ramp 0 pwl(0 0 {{ ramp_us }}u {vdd})
vsteady vdd_steady 0 {vdd}

{{ common.phases(sources) }}
vstart start 0 pwl(0 0 {{ ramp_us }}u {vdd} {{ start_us }}u {vdd} {{ start_us + 0.001 }}u 0)
vstartsteady start_steady 0 pwl(0 {vdd} {{ start_us }}u {vdd} {{ start_us + 0.001 }}u 0)

vin in 0 {vdd/2}

{{ common.load() }}

xramp in in outp outn vcm start ph2 ph2b ph4 ph4b vdd_ramp 0 gmcell
xloadp outp vcm vdd_ramp 0 {{ common.load_pins() }} ch1_load
xloadn outn vcm vdd_ramp 0 {{ common.load_pins() }} ch1_load

xsteady in in heldp heldn vcm_steady start_steady ph2 ph2b ph4 ph4b vdd_steady 0 gmcell
vheldp heldp 0 {vdd/2}
vheldn heldn 0 {vdd/2}

.control
save v(outp) v(outn) v(vdd_ramp) {{ start_nodes | join(" ") }}
tran 0.1n {{ start_stop_us }}u 0 {{ step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata gmcell_start.txt v(outp) v(outn) v(vdd_ramp) {{ start_nodes | join(" ") }}
.endc

.end
