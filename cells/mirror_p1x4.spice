* mirror_p1x4: written by samsha.netlist from sizing/primitives.toml
.subckt mirror_p1x4 iin iout s b
XMR iin iin s b sg13_lv_pmos w=4u l=1u ng=2 m=1
XMO iout iin s b sg13_lv_pmos w=16u l=1u ng=8 m=1
.ends
