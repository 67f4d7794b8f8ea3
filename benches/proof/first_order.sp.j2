Ideal-switch first-order filter: history capacitor shared with the sampling capacitor in ph1, reset in ph2
* ideal switches and capacitors and a charge packet; a study bench, never part of a signed-off block

.param cs={{ cs }}
.param ch={{ ch }}

.model ideal sw vt=0.5 vh=0.1 ron=1 roff=1e12

* phase sources, from samsha.schedule
{% for name, spec in sources %}v{{ name }} {{ name }} 0 {{ spec }}
{% endfor %}
ch h 0 {ch}
cs s 0 {cs}
sshare s h ph1 0 ideal
sreset s 0 ph2 0 ideal

* one charge packet into the history capacitor
ipacket 0 h pulse(0 {{ packet_current }} {{ packet_start }} {{ packet_edge }} {{ packet_edge }} {{ packet_flat }} 1)

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }} uic
set wr_singlescale
set wr_vecnames
wrdata {{ output }} v(h)
.endc

.end
