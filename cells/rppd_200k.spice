* rppd_200k: written by samsha.netlist from sizing/primitives.toml
.subckt rppd_200k p n b
XR0 p n1 b rppd w=0.5u l=19.5u b=0 m=1
XR1 n1 n2 b rppd w=0.5u l=19.5u b=0 m=1
XR2 n2 n3 b rppd w=0.5u l=19.5u b=0 m=1
XR3 n3 n4 b rppd w=0.5u l=19.5u b=0 m=1
XR4 n4 n5 b rppd w=0.5u l=19.5u b=0 m=1
XR5 n5 n6 b rppd w=0.5u l=19.5u b=0 m=1
XR6 n6 n7 b rppd w=0.5u l=19.5u b=0 m=1
XR7 n7 n8 b rppd w=0.5u l=19.5u b=0 m=1
XR8 n8 n9 b rppd w=0.5u l=19.5u b=0 m=1
XR9 n9 n10 b rppd w=0.5u l=19.5u b=0 m=1
XR10 n10 n11 b rppd w=0.5u l=19.5u b=0 m=1
XR11 n11 n12 b rppd w=0.5u l=19.5u b=0 m=1
XR12 n12 n13 b rppd w=0.5u l=19.5u b=0 m=1
XR13 n13 n14 b rppd w=0.5u l=19.5u b=0 m=1
XR14 n14 n15 b rppd w=0.5u l=19.5u b=0 m=1
XR15 n15 n16 b rppd w=0.5u l=19.5u b=0 m=1
XR16 n16 n17 b rppd w=0.5u l=19.5u b=0 m=1
XR17 n17 n18 b rppd w=0.5u l=19.5u b=0 m=1
XR18 n18 n19 b rppd w=0.5u l=19.5u b=0 m=1
XR19 n19 n b rppd w=0.5u l=19.5u b=0 m=1
.ends
