* gmcell: written by samsha.netlist from sizing/gmcell.toml
.subckt gmcell inp inn outp outn vcm start ph2 ph2b ph4 ph4b vdd vss
XMSTN startb start vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSTP startb start vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNP outp gnp vss vss sg13_lv_nmos w=3u l=4u ng=3 m=1
XMPP outp gpp vdd vdd sg13_lv_pmos w=12u l=4u ng=3 m=1
XCCNP inp gnp cap_cmim w=36u l=36u m=1
XCCPP inp gpp cap_cmim w=36u l=36u m=1
XCNPS nps vss cap_cmim w=1.14u l=1.14u m=1
XSNPAN vbn ph2 nps vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSNPAP vbn ph2b nps vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSNPBN nps ph4 gnp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSNPBP nps ph4b gnp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSNPSN vbn start gnp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSNPSP vbn startb gnp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCPPS pps vss cap_cmim w=1.14u l=1.14u m=1
XSPPAN vbp ph2 pps vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSPPAP vbp ph2b pps vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSPPBN pps ph4 gpp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSPPBP pps ph4b gpp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSPPSN vbp start gpp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSPPSP vbp startb gpp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNN outn gnn vss vss sg13_lv_nmos w=3u l=4u ng=3 m=1
XMPN outn gpn vdd vdd sg13_lv_pmos w=12u l=4u ng=3 m=1
XCCNN inn gnn cap_cmim w=36u l=36u m=1
XCCPN inn gpn cap_cmim w=36u l=36u m=1
XCNNS nns vss cap_cmim w=1.14u l=1.14u m=1
XSNNAN vbn ph2 nns vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSNNAP vbn ph2b nns vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSNNBN nns ph4 gnn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSNNBP nns ph4b gnn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSNNSN vbn start gnn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSNNSP vbn startb gnn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCPNS pns vss cap_cmim w=1.14u l=1.14u m=1
XSPNAN vbp ph2 pns vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSPNAP vbp ph2b pns vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSPNBN pns ph4 gpn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSPNBP pns ph4b gpn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSPNSN vbp start gpn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSPNSP vbp startb gpn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMR1 vgr vgr vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMR2 vbr vgr rs vss sg13_lv_nmos w=16u l=4u ng=16 m=1
XMR3 vbr vbr vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
XMR4 vgr vbr vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
XCRH rs vss cap_cmim w=8.11u l=8.11u m=5
XCRA ra vss cap_cmim w=8.11u l=8.11u m=3
XMRSA rs ph2 ra vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMRDA ra ph4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XCRB rb vss cap_cmim w=8.11u l=8.11u m=3
XMRSB rs ph4 rb vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMRDB rb ph2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSU1 vgr su vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XMSU2 su vbr vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XMSU3 su vdd vss vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XRF0 vgr vgf1 vss rppd w=0.5u l=19.5u b=0 m=1
XRF1 vgf1 vgf2 vss rppd w=0.5u l=19.5u b=0 m=1
XRF2 vgf2 vgf3 vss rppd w=0.5u l=19.5u b=0 m=1
XRF3 vgf3 vgf4 vss rppd w=0.5u l=19.5u b=0 m=1
XRF4 vgf4 vgf5 vss rppd w=0.5u l=19.5u b=0 m=1
XRF5 vgf5 vgf6 vss rppd w=0.5u l=19.5u b=0 m=1
XRF6 vgf6 vgf7 vss rppd w=0.5u l=19.5u b=0 m=1
XRF7 vgf7 vgf8 vss rppd w=0.5u l=19.5u b=0 m=1
XRF8 vgf8 vgf9 vss rppd w=0.5u l=19.5u b=0 m=1
XRF9 vgf9 vgf10 vss rppd w=0.5u l=19.5u b=0 m=1
XRF10 vgf10 vgf11 vss rppd w=0.5u l=19.5u b=0 m=1
XRF11 vgf11 vgf12 vss rppd w=0.5u l=19.5u b=0 m=1
XRF12 vgf12 vgf13 vss rppd w=0.5u l=19.5u b=0 m=1
XRF13 vgf13 vgf14 vss rppd w=0.5u l=19.5u b=0 m=1
XRF14 vgf14 vgf15 vss rppd w=0.5u l=19.5u b=0 m=1
XRF15 vgf15 vgf16 vss rppd w=0.5u l=19.5u b=0 m=1
XRF16 vgf16 vgf17 vss rppd w=0.5u l=19.5u b=0 m=1
XRF17 vgf17 vgf18 vss rppd w=0.5u l=19.5u b=0 m=1
XRF18 vgf18 vgf19 vss rppd w=0.5u l=19.5u b=0 m=1
XRF19 vgf19 vgrf vss rppd w=0.5u l=19.5u b=0 m=1
XCRF vgrf vss cap_cmim w=8.11u l=8.11u m=10
XMBPN vbp vgrf vss vss sg13_lv_nmos w=8u l=4u ng=8 m=1
XMBPP vbp vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=8 m=1
XMBNP vbn vbp vdd vdd sg13_lv_pmos w=24u l=4u ng=6 m=1
XMBNN vbn vbn vss vss sg13_lv_nmos w=8u l=4u ng=8 m=1
XCMP csp vss cap_cmim w=4u l=4u m=1
XSMPAN outp ph4 csp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSMPAP outp ph4b csp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSMPBN csp ph2 cms vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSMPBP csp ph2b cms vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XCMN csn vss cap_cmim w=4u l=4u m=1
XSMNAN outn ph4 csn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSMNAP outn ph4b csn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XSMNBN csn ph2 cms vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XSMNBP csn ph2b cms vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XCMH cms vss cap_cmim w=4u l=4u m=1
XMCT ct vgrf vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMC1 cd cms ct vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1
XMC2 vcmfb vcmr ct vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1
XMC3 cd cd vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
XMCMFB vcmfb cd vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1
XCCMFB vcmfb vss cap_cmim w=36u l=36u m=1
XSCSN vcmfb start vbn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSCSP vcmfb startb vbn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNCP outp vcmfb vss vss sg13_lv_nmos w=1.5u l=6u ng=1 m=1
XMNCN outn vcmfb vss vss sg13_lv_nmos w=1.5u l=6u ng=1 m=1
XRVCMR0 vdd vcmr1 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR1 vcmr1 vcmr2 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR2 vcmr2 vcmr3 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR3 vcmr3 vcmr4 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR4 vcmr4 vcmr5 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR5 vcmr5 vcmr6 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR6 vcmr6 vcmr7 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR7 vcmr7 vcmr8 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR8 vcmr8 vcmr9 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR9 vcmr9 vcmr10 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR10 vcmr10 vcmr11 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR11 vcmr11 vcmr12 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR12 vcmr12 vcmr13 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR13 vcmr13 vcmr14 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR14 vcmr14 vcmr15 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR15 vcmr15 vcmr16 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR16 vcmr16 vcmr17 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR17 vcmr17 vcmr18 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR18 vcmr18 vcmr19 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR19 vcmr19 vcmr vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR20 vcmr vcmr21 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR21 vcmr21 vcmr22 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR22 vcmr22 vcmr23 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR23 vcmr23 vcmr24 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR24 vcmr24 vcmr25 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR25 vcmr25 vcmr26 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR26 vcmr26 vcmr27 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR27 vcmr27 vcmr28 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR28 vcmr28 vcmr29 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR29 vcmr29 vcmr30 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR30 vcmr30 vcmr31 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR31 vcmr31 vcmr32 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR32 vcmr32 vcmr33 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR33 vcmr33 vcmr34 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR34 vcmr34 vcmr35 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR35 vcmr35 vcmr36 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR36 vcmr36 vcmr37 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR37 vcmr37 vcmr38 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR38 vcmr38 vcmr39 vss rppd w=0.5u l=19.5u b=0 m=1
XRVCMR39 vcmr39 vss vss rppd w=0.5u l=19.5u b=0 m=1
XCVCMR vcmr vss cap_cmim w=8.11u l=8.11u m=2
XRVCM0 vdd vcm1 vss rppd w=0.5u l=9.5u b=0 m=1
XRVCM1 vcm1 vcm2 vss rppd w=0.5u l=9.5u b=0 m=1
XRVCM2 vcm2 vcm3 vss rppd w=0.5u l=9.5u b=0 m=1
XRVCM3 vcm3 vcm vss rppd w=0.5u l=9.5u b=0 m=1
XRVCM4 vcm vcm5 vss rppd w=0.5u l=9.5u b=0 m=1
XRVCM5 vcm5 vcm6 vss rppd w=0.5u l=9.5u b=0 m=1
XRVCM6 vcm6 vcm7 vss rppd w=0.5u l=9.5u b=0 m=1
XRVCM7 vcm7 vss vss rppd w=0.5u l=9.5u b=0 m=1
XCVCM vcm vss cap_cmim w=8.11u l=8.11u m=10
.ends
