* caparray_cs: written by samsha.netlist from sizing/primitives.toml and sizing/shaper.toml
.subckt caparray_cs top bot0 bot1 bot2 bot3 bot4 bot5 vss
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
XC4_0 top bot4 cap_cmim w=8.11u l=8.11u
XC4_1 top bot4 cap_cmim w=8.11u l=8.11u
XC5_0 top bot5 cap_cmim w=8.11u l=8.11u
XC5_1 top bot5 cap_cmim w=8.11u l=8.11u
XCD vss vss cap_cmim w=8.11u l=8.11u m=20
.ends
