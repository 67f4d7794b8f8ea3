Ideal-switch shaper, one half, {{ phases }} phases: charge-sharing chain against the exact charge model
* ideal switches, ideal capacitors and an ideal current source; a study bench, never part of a signed-off block

.param cs={{ cs }}
.param cih={{ cih }}

.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e12

* phase sources, from samsha.schedule
{% for name, spec in sources %}v{{ name }} {{ name }} 0 {{ spec }}
{% endfor %}
* sampling capacitor in four parts on a bus; the last part is always connected
cs1 s1 0 {cs/3}
cs2 s2 0 {cs/6}
cs3 s3 0 {cs/6}
cs4 bus 0 {cs/3}
s1 s1 bus pis1 0 ideal
s2 s2 bus pis2 0 ideal
s3 s3 bus pis3 0 ideal
{% if reset_parts %}
* open parts are tied to the common mode
sr1 s1 0 pisr1 0 ideal
sr2 s2 0 pisr2 0 ideal
sr3 s3 0 pisr3 0 ideal
{% endif %}
* history capacitors with their incremental capacitors
{% for stage in range(1, phases) %}{% if history[stage - 1] > 0 %}ch{{ stage }} h{{ stage }} 0 {{ history[stage - 1] }}
{% endif %}sph{{ stage }} bus h{{ stage }} ph{{ stage }} 0 ideal
{% for index in range(1, 4) %}cih{{ stage }}{{ index }} h{{ stage }}i{{ index }} 0 {cih}
sih{{ stage }}{{ index }} h{{ stage }} h{{ stage }}i{{ index }} pih{{ index }} 0 ideal
{% endfor %}{% endfor %}
{% if parasitic %}* switch and wiring capacitance of each node
{% for node, value in parasitic %}cp_{{ node }} {{ node }} 0 {{ value }}
{% endfor %}{% endif %}* reset of the sampling capacitor
sreset bus 0 ph{{ phases }} 0 ideal

* input current into the first history capacitor
bin 0 h1 i={{ current }}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }} uic
set wr_singlescale
set wr_vecnames
wrdata {{ output }} v(h1) v(h{{ phases - 1 }})
.endc

.end
