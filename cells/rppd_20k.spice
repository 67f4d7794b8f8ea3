* rppd_20k: written by samsha.netlist from sizing/primitives.toml
.subckt rppd_20k p n b
XR0 p n1 b rppd w=0.5u l=9.5u b=0 m=1
XR1 n1 n2 b rppd w=0.5u l=9.5u b=0 m=1
XR2 n2 n3 b rppd w=0.5u l=9.5u b=0 m=1
XR3 n3 n b rppd w=0.5u l=9.5u b=0 m=1
.ends
