* caparray_bin4: written by samsha.netlist from sizing/primitives.toml
.subckt caparray_bin4 top bot0 bot1 bot2 bot3 vss
XC0_0 top bot0 cap_cmim w=8.11u l=8.11u
XC1_0 top bot1 cap_cmim w=8.11u l=8.11u
XC1_1 top bot1 cap_cmim w=8.11u l=8.11u
XC2_0 top bot2 cap_cmim w=8.11u l=8.11u
XC2_1 top bot2 cap_cmim w=8.11u l=8.11u
XC2_2 top bot2 cap_cmim w=8.11u l=8.11u
XC2_3 top bot2 cap_cmim w=8.11u l=8.11u
XC3_0 top bot3 cap_cmim w=8.11u l=8.11u
XC3_1 top bot3 cap_cmim w=8.11u l=8.11u
XC3_2 top bot3 cap_cmim w=8.11u l=8.11u
XC3_3 top bot3 cap_cmim w=8.11u l=8.11u
XC3_4 top bot3 cap_cmim w=8.11u l=8.11u
XC3_5 top bot3 cap_cmim w=8.11u l=8.11u
XC3_6 top bot3 cap_cmim w=8.11u l=8.11u
XC3_7 top bot3 cap_cmim w=8.11u l=8.11u
XCD vss vss cap_cmim w=8.11u l=8.11u m=20
.ends
