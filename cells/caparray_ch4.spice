* caparray_ch4: written by samsha.netlist from sizing/primitives.toml and sizing/shaper.toml
.subckt caparray_ch4 top bot0 vss
XC0_0 top bot0 cap_cmim w=8.11u l=8.11u
XC0_1 top bot0 cap_cmim w=8.11u l=8.11u
XC0_2 top bot0 cap_cmim w=8.11u l=8.11u
XCD vss vss cap_cmim w=8.11u l=8.11u m=12
.ends
