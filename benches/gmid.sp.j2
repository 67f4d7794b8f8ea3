gm/Id sweep of the gm-cell unit fingers at corner {{ corner }}, drains at vdd/2
* written by python -m samsha.gmid from benches/gmid.sp.j2 and sizing/gmcell.toml
.lib cornerMOSlv.lib {{ section }}
.temp {{ temp }}

.param vdd={{ vdd }}

vdd vdd 0 {vdd}
vgs gn 0 0

* nmos unit
vdn dn 0 {vdd/2}
xmn dn gn 0 0 sg13_lv_nmos w={{ nmos.width }}u l={{ nmos.length }}u ng=1 m=1

* pmos unit, its gate at vdd minus the swept voltage
egp gp 0 vdd gn 1
vdp dp 0 {vdd/2}
xmp dp gp vdd vdd sg13_lv_pmos w={{ pmos.width }}u l={{ pmos.length }}u ng=1 m=1

.control
set num_threads=1
dc vgs 0 {{ vdd }} {{ step }}
set wr_singlescale
set wr_vecnames
wrdata {{ output }} v(gn) i(vdn) i(vdp)
.endc

.end
