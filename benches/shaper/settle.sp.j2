Shaper half: residual of every switch window, with the block's switches, drivers and capacitor arrays
* written by python -m samsha.benches from benches/shaper/settle.sp.j2 and samsha.schedule
{% import "shaper/common.j2" as common %}
.param vdd=1.2

vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}

{{ common.phases(sources) }}
{{ common.code(code_bits) }}
* a current into CH1 only in the first sub-phase of phases 2 to 5, while CH1 is joined to nothing, gives
* every node its own level without flowing through any closed switch
vgate gate 0 {{ gate }}
vmodulation modulation 0 sin(0 1 {{ drive_hz }})
bdrive 0 h1 i = {{ drive_ua }}e-6 * v(gate) * v(modulation)

{{ common.network("h1", "out", "vcm") }}

* residuals of 1e-3 of a spread of 10 mV need a tighter tolerance than the default
.option reltol=1e-5

.control
save {{ nodes | join(" ") }} v(vcm)
tran 0.01n {{ stop_us }}u 0 {{ step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata shaper_settle.txt {{ nodes | join(" ") }} v(vcm)
.endc

.end
