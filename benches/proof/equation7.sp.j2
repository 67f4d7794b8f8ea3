Ideal-switch second-order filter, {{ phases }} phases{% if local %}, with local low-pass filtering: equation (7){% else %}, conventional: equation (11){% endif %}

* ideal switches and capacitors and a charge packet; a study bench, never part of a signed-off block

.param cs={{ cs }}
.param ch={{ ch }}
.param cih={{ cih }}

.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e12

* phase sources, from samsha.schedule
{% for name, spec in sources %}v{{ name }} {{ name }} 0 {{ spec }}
{% endfor %}
cs bus 0 {cs}
{% for stage in range(1, phases) %}ch{{ stage }} h{{ stage }} 0 {ch}
sph{{ stage }} bus h{{ stage }} ph{{ stage }} 0 ideal
{% if local %}{% for index in range(1, 4) %}cih{{ stage }}{{ index }} h{{ stage }}i{{ index }} 0 {cih}
sih{{ stage }}{{ index }} h{{ stage }} h{{ stage }}i{{ index }} {{ engage[stage - 1][index - 1] }} 0 ideal
{% endfor %}{% endif %}{% endfor %}sreset bus 0 ph{{ phases }} 0 ideal

* one charge packet into the first history capacitor
ipacket 0 h1 pulse(0 {{ packet_current }} {{ packet_start }} {{ packet_edge }} {{ packet_edge }} {{ packet_flat }} 1)

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }} uic
set wr_singlescale
set wr_vecnames
wrdata {{ output }} v(h{{ phases - 1 }})
.endc

.end
