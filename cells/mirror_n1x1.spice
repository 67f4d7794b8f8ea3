* mirror_n1x1: written by samsha.netlist from sizing/primitives.toml
.subckt mirror_n1x1 iin iout s b
XMR iin iin s b sg13_lv_nmos w=8u l=8u ng=4 m=1
XMO iout iin s b sg13_lv_nmos w=8u l=8u ng=4 m=1
.ends
