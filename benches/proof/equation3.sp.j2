Ideal-switch re-engaged history capacitor: one node and three incremental capacitors, equation (3)
* ideal switches and capacitors and a charge packet; a study bench, never part of a signed-off block

.param cn={{ cn }}
.param cih={{ cih }}

.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e12

* phase sources, from samsha.schedule
{% for name, spec in sources %}v{{ name }} {{ name }} 0 {{ spec }}
{% endfor %}
cn n 0 {cn}
{% for index in range(1, 4) %}cih{{ index }} ni{{ index }} 0 {cih}
sih{{ index }} n ni{{ index }} pih{{ index }} 0 ideal
{% endfor %}
* one charge packet inside the first sub-phase
ipacket 0 n pulse(0 {{ packet_current }} {{ packet_start }} {{ packet_edge }} {{ packet_edge }} {{ packet_flat }} 1)

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }} uic
set wr_singlescale
set wr_vecnames
wrdata {{ output }} v(n)
.endc

.end
