* shaper: written by samsha.netlist from sizing/shaper_cell.toml, sizing/shaper.toml and sizing/gmcell.toml
.subckt driver_history in en enb vdd vss
XIN enb in vss vss sg13_lv_nmos w=9u l=0.13u ng=1 m=1
XIP enb in vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 m=1
XON en enb vss vss sg13_lv_nmos w=9u l=0.13u ng=1 m=1
XOP en enb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 m=1
.ends
.subckt driver_preset in start en enb vdd vss
XGNA enb in vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XGNB enb start vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XGPA xg_m in vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 m=1
XGPB enb start xg_m vdd sg13_lv_pmos w=20u l=0.13u ng=1 m=1
XON en enb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XOP en enb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
.ends
.subckt driver_incremental in en enb vdd vss
XIN enb in vss vss sg13_lv_nmos w=21u l=0.13u ng=1 m=1
XIP enb in vdd vdd sg13_lv_pmos w=42u l=0.13u ng=1 m=1
XON en enb vss vss sg13_lv_nmos w=21u l=0.13u ng=1 m=1
XOP en enb vdd vdd sg13_lv_pmos w=42u l=0.13u ng=1 m=1
.ends
.subckt driver_part in en enb vdd vss
XIN enb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XIP enb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XON en enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XOP en enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
.subckt code_bit bottom top code vdd vss
XMN bottom code vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMP bottom code top vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt shaper_half h1 out vcm vdd vss ph1 ph1b ph2 ph2b ph3 ph3b ph4 ph4b ph5 ph5b pih1 pih1b pih2 pih2b pih3 pih3b pis1 pis2 pis3 code0 code1 code2
XCS bus c0 c1 c2 s1 s2 s3 vss caparray_cs
XMS1 s1 pis1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMS2 s2 pis2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMS3 s3 pis3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XB0 c0 bus code0 vdd vss code_bit
XB1 c1 bus code1 vdd vss code_bit
XB2 c2 bus code2 vdd vss code_bit
XCH1 h1 vss vss caparray_ch1
XCI1 i11 i12 i13 vss vss caparray_cih
XSI11 h1 i11 pih1 pih1b vdd vss tg_n24p48
XSI12 h1 i12 pih2 pih2b vdd vss tg_n24p48
XSI13 h1 i13 pih3 pih3b vdd vss tg_n24p48
XSH1 bus h1 ph1 ph1b vdd vss tg_n36p72
XCI2 i21 i22 i23 vss vss caparray_cih
XSI21 h2 i21 pih1 pih1b vdd vss tg_n20p40
XSI22 h2 i22 pih2 pih2b vdd vss tg_n20p40
XSI23 h2 i23 pih3 pih3b vdd vss tg_n20p40
XSH2 bus h2 ph2 ph2b vdd vss tg_n20p40
XCI3 i31 i32 i33 vss vss caparray_cih
XSI31 h3 i31 pih1 pih1b vdd vss tg_n20p40
XSI32 h3 i32 pih2 pih2b vdd vss tg_n20p40
XSI33 h3 i33 pih3 pih3b vdd vss tg_n20p40
XSH3 bus h3 ph3 ph3b vdd vss tg_n20p40
XCH4 out vss vss caparray_ch4
XCI4 i41 i42 i43 vss vss caparray_cih
XSI41 out i41 pih1 pih1b vdd vss tg_n20p40
XSI42 out i42 pih2 pih2b vdd vss tg_n20p40
XSI43 out i43 pih3 pih3b vdd vss tg_n20p40
XSH4 bus out ph4 ph4b vdd vss tg_n20p40
XSR bus vcm ph5 ph5b vdd vss tg_n20p40
.ends
.subckt shaper inp inn outp outn vdd vss ph1 ph2 ph3 ph4 ph5 pis1 pis2 pis3 pih1 pih2 pih3 code0 code1 code2 start
XMSTN startb start vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMSTP startb start vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XDPH1 ph1 ph1_en ph1_enb vdd vss driver_history
XDPH2 ph2 start ph2_en ph2_enb vdd vss driver_preset
XDPH3 ph3 start ph3_en ph3_enb vdd vss driver_preset
XDPH4 ph4 start ph4_en ph4_enb vdd vss driver_preset
XDPH5 ph5 start ph5_en ph5_enb vdd vss driver_preset
XDPIH1 pih1 pih1_en pih1_enb vdd vss driver_incremental
XDPIH2 pih2 pih2_en pih2_enb vdd vss driver_incremental
XDPIH3 pih3 pih3_en pih3_enb vdd vss driver_incremental
XDPIS1 pis1 pis1_en pis1_enb vdd vss driver_part
XDPIS2 pis2 pis2_en pis2_enb vdd vss driver_part
XDPIS3 pis3 pis3_en pis3_enb vdd vss driver_part
XMPH2BN ph2b ph2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPH2BP ph2b ph2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPH4BN ph4b ph4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPH4BP ph4b ph4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XGM inp inn h1p h1n vcm start ph2 ph2b ph4 ph4b vdd vss gmcell
XHP h1p outp vcm vdd vss ph1_en ph1_enb ph2_en ph2_enb ph3_en ph3_enb ph4_en ph4_enb ph5_en ph5_enb pih1_en pih1_enb pih2_en pih2_enb pih3_en pih3_enb pis1_en pis2_en pis3_en code0 code1 code2 shaper_half
XHN h1n outn vcm vdd vss ph1_en ph1_enb ph2_en ph2_enb ph3_en ph3_enb ph4_en ph4_enb ph5_en ph5_enb pih1_en pih1_enb pih2_en pih2_enb pih3_en pih3_enb pis1_en pis2_en pis3_en code0 code1 code2 shaper_half
.ends
* caparray_ch1: written by samsha.netlist from sizing/primitives.toml and sizing/shaper.toml
.subckt caparray_ch1 top bot0 vss
XC0_0 top bot0 cap_cmim w=8.11u l=8.11u
XC0_1 top bot0 cap_cmim w=8.11u l=8.11u
XC0_2 top bot0 cap_cmim w=8.11u l=8.11u
XCD vss vss cap_cmim w=8.11u l=8.11u m=12
.ends
* caparray_ch4: written by samsha.netlist from sizing/primitives.toml and sizing/shaper.toml
.subckt caparray_ch4 top bot0 vss
XC0_0 top bot0 cap_cmim w=8.11u l=8.11u
XC0_1 top bot0 cap_cmim w=8.11u l=8.11u
XC0_2 top bot0 cap_cmim w=8.11u l=8.11u
XCD vss vss cap_cmim w=8.11u l=8.11u m=12
.ends
* caparray_cih: written by samsha.netlist from sizing/primitives.toml and sizing/shaper.toml
.subckt caparray_cih top0 top1 top2 bot vss
XC0_0 top0 bot cap_cmim w=8.11u l=8.11u
XC0_1 top0 bot cap_cmim w=8.11u l=8.11u
XC0_2 top0 bot cap_cmim w=8.11u l=8.11u
XC0_3 top0 bot cap_cmim w=8.11u l=8.11u
XC0_4 top0 bot cap_cmim w=8.11u l=8.11u
XC1_0 top1 bot cap_cmim w=8.11u l=8.11u
XC1_1 top1 bot cap_cmim w=8.11u l=8.11u
XC1_2 top1 bot cap_cmim w=8.11u l=8.11u
XC1_3 top1 bot cap_cmim w=8.11u l=8.11u
XC1_4 top1 bot cap_cmim w=8.11u l=8.11u
XC2_0 top2 bot cap_cmim w=8.11u l=8.11u
XC2_1 top2 bot cap_cmim w=8.11u l=8.11u
XC2_2 top2 bot cap_cmim w=8.11u l=8.11u
XC2_3 top2 bot cap_cmim w=8.11u l=8.11u
XC2_4 top2 bot cap_cmim w=8.11u l=8.11u
XCD vss vss cap_cmim w=8.11u l=8.11u m=20
.ends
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
* tg_n20p40: written by samsha.netlist from sizing/primitives.toml
.subckt tg_n20p40 a b en enb vdd vss
XMN a en b vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XMP a enb b vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=1
.ends
* tg_n24p48: written by samsha.netlist from sizing/primitives.toml
.subckt tg_n24p48 a b en enb vdd vss
XMN a en b vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1
XMP a enb b vdd sg13_lv_pmos w=48u l=0.13u ng=4 m=1
.ends
* tg_n36p72: written by samsha.netlist from sizing/primitives.toml
.subckt tg_n36p72 a b en enb vdd vss
XMN a en b vss sg13_lv_nmos w=36u l=0.13u ng=6 m=1
XMP a enb b vdd sg13_lv_pmos w=72u l=0.13u ng=6 m=1
.ends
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
