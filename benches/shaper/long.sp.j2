{% if cost %}Shaper with its output load: {{ stop_us }} us of the multi-tone input from a cold start, for the cost of a simulated microsecond{% else %}Shaper at tt: long multi-tone reference run{% if not loaded %} without the output load{% endif %}, {{ record_us }} us record after {{ lead_us }} us, largest step {{ step_ns }} ns{% endif %}
* written by python -m samsha.benches from benches/shaper/long.sp.j2 and samsha.schedule
{% import "shaper/common.j2" as common %}
.param vdd=1.2

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

{{ common.phases(sources) }}
* start is high for the first {{ start_us }} us, as in every bench of the block
vstart start 0 pwl(0 {vdd} {{ start_us }}u {vdd} {{ start_us + 0.001 }}u 0)

{{ common.code(code_bits) }}
* differential tones, each a whole bin of the record and started at the coupling's steady-state phase
{% for index, (frequency, amplitude, phase) in tones %}vinp{{ index }} {% if index == 0 %}inp{% else %}inp{{ index }}{% endif %} inp{{ index + 1 }} sin(0 {{ amplitude }} {{ frequency }} 0 0 {{ phase }})
vinn{{ index }} {% if index == 0 %}inn{% else %}inn{{ index }}{% endif %} inn{{ index + 1 }} sin(0 -{{ amplitude }} {{ frequency }} 0 0 {{ phase }})
{% endfor %}vinp_dc inp{{ tones | length }} 0 {vdd/2}
vinn_dc inn{{ tones | length }} 0 {vdd/2}

{{ common.dut() }}
{% if loaded %}
{{ common.load(static_ff, sampled_ff) }}
{% endif %}
.control
save v(outp) v(outn) v(vdd_dut) i(vdut) {{ common.lines() }}
tran {{ print_ns }}n {{ stop_us }}u {{ record_from_us }}u {{ step_ns }}n
set wr_singlescale
set wr_vecnames
wrdata {{ record }} v(outp) v(outn) v(vdd_dut) i(vdut) {{ common.lines() }}
.endc

.end
