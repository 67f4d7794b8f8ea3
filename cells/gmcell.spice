* gmcell: written by samsha.netlist from sizing/gmcell.toml
.subckt gmcell inp inn outp outn vcm start ph2 ph2b ph4 ph4b vdd vss
XMSTN startb start vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSTP startb start vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNP outp gnp vss vss sg13_lv_nmos w=3u l=4u ng=3 m=1
XMPP outp gpp vdd vdd sg13_lv_pmos w=12u l=4u ng=3 m=1
XCCNP inp gnp cap_cmim w=36u l=36u m=1
XCCPP inp gpp cap_cmim w=36u l=36u m=1
XCNPS nps vss cap_cmim w=1.14u l=1.14u m=1
XSNPAN vbn ph2 nps vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSNPAP vbn ph2b nps vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSNPBN nps ph4 gnp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSNPBP nps ph4b gnp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSNPS vbn start gnp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCPPS pps vss cap_cmim w=1.14u l=1.14u m=1
XSPPAN vbp ph2 pps vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSPPAP vbp ph2b pps vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSPPBN pps ph4 gpp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSPPBP pps ph4b gpp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSPPSN vbp start gpp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSPPSP vbp startb gpp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMNN outn gnn vss vss sg13_lv_nmos w=3u l=4u ng=3 m=1
XMPN outn gpn vdd vdd sg13_lv_pmos w=12u l=4u ng=3 m=1
XCCNN inn gnn cap_cmim w=36u l=36u m=1
XCCPN inn gpn cap_cmim w=36u l=36u m=1
XCNNS nns vss cap_cmim w=1.14u l=1.14u m=1
XSNNAN vbn ph2 nns vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSNNAP vbn ph2b nns vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSNNBN nns ph4 gnn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSNNBP nns ph4b gnn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSNNS vbn start gnn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCPNS pns vss cap_cmim w=1.14u l=1.14u m=1
XSPNAN vbp ph2 pns vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSPNAP vbp ph2b pns vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSPNBN pns ph4 gpn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSPNBP pns ph4b gpn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSPNSN vbp start gpn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XSPNSP vbp startb gpn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMR1 vgr vgr vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMR2 vbr vgr rs vss sg13_lv_nmos w=14u l=4u ng=4 m=1
XMR3 vbr vbr vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
XMR4 vgr vbr vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
XCRH rs vss cap_cmim w=8.11u l=8.11u m=3
XCRA ra vss cap_cmim w=8.11u l=8.11u m=3
XMRSA rs ph2 ra vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMRDA ra ph4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCRB rb vss cap_cmim w=8.11u l=8.11u m=3
XMRSB rs ph4 rb vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMRDB rb ph2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSU1 vgr su vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
XMSU2 su vbr vdd vdd sg13_lv_pmos w=3u l=1u ng=1 m=1
XMSU3 su vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XMBPN vbp vgr vss vss sg13_lv_nmos w=8u l=4u ng=8 m=1
XMBPP vbp vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=8 m=1
XMBNP vbn vbp vdd vdd sg13_lv_pmos w=24u l=4u ng=6 m=1
XMBNN vbn vbn vss vss sg13_lv_nmos w=8u l=4u ng=8 m=1
XMQP q vbp vdd vdd sg13_lv_pmos w=12u l=4u ng=3 m=1
XMQN q vbn vss vss sg13_lv_nmos w=3u l=4u ng=3 m=1
XMQS q vcmfb vss vss sg13_lv_nmos w=3u l=4u ng=3 m=1
XRQ q vcmr vss rppd w=0.5u l=190u b=0 m=1
XMCT ct vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=2 m=1
XMC1 cd q ct vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMC2 vcmfb vcmr ct vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMC3 cd cd vss vss sg13_lv_nmos w=2u l=4u ng=2 m=1
XMCMFB vcmfb cd vss vss sg13_lv_nmos w=2u l=4u ng=2 m=1
XMNCP outp vcmfb vss vss sg13_lv_nmos w=3u l=4u ng=3 m=1
XMNCN outn vcmfb vss vss sg13_lv_nmos w=3u l=4u ng=3 m=1
XRVCMRH vdd vcmr vss rppd w=0.5u l=390u b=0 m=1
XRVCMRL vcmr vss vss rppd w=0.5u l=390u b=0 m=1
XCVCMR vcmr vss cap_cmim w=8.11u l=8.11u m=2
XRVCMH vdd vcm vss rppd w=0.5u l=38u b=0 m=1
XRVCML vcm vss vss rppd w=0.5u l=38u b=0 m=1
XCVCM vcm vss cap_cmim w=8.11u l=8.11u m=10
XMVBP vbt startb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=1
XRVBH vbt vcm vss rppd w=0.5u l=19u b=0 m=1
XRVBL vcm vbb vss rppd w=0.5u l=19u b=0 m=1
XMVBN vbb start vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.ends
