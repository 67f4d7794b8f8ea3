* tg_n20p40: written by samsha.netlist from sizing/primitives.toml
.subckt tg_n20p40 a b en enb vdd vss
XMN a en b vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XMP a enb b vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=1
.ends
