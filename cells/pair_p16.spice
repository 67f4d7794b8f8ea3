* pair_p16: written by samsha.netlist from sizing/primitives.toml
.subckt pair_p16 da db ga gb s b
XMA da ga s b sg13_lv_pmos w=16u l=1u ng=8 m=1
XMB db gb s b sg13_lv_pmos w=16u l=1u ng=8 m=1
.ends
