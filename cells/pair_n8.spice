* pair_n8: written by samsha.netlist from sizing/primitives.toml
.subckt pair_n8 da db ga gb s b
XMA da ga s b sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XMB db gb s b sg13_lv_nmos w=8u l=0.5u ng=4 m=1
.ends
