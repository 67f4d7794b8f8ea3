* tg_n12p24: written by samsha.netlist from sizing/primitives.toml
.subckt tg_n12p24 a b en enb vdd vss
XMN a en b vss sg13_lv_nmos w=12u l=0.13u ng=8 m=1
XMP a enb b vdd sg13_lv_pmos w=24u l=0.13u ng=8 m=1
.ends
