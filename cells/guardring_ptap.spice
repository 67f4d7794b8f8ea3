* guardring_ptap: written by samsha.netlist from sizing/primitives.toml
.subckt guardring_ptap ring d g s
XMT d g s ring sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
