* The cells of bench sndr
* sdm2_ota1
.subckt sdm2_ota1 INP INN OUTP OUTN VCM IBIAS AVDD AVSS
XMB1 NB VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=2
XMB2 VBP IBIAS NB AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=2
XRB1 VBP NR1 AVSS rppd w=0.5u l=24u
XRB2 NR1 NR2 AVSS rppd w=0.5u l=24u
XRB3 NR2 NR3 AVSS rppd w=0.5u l=24u
XRB4 NR3 IBIAS AVSS rppd w=0.5u l=24u
XMT1 NT VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=8
XMT2 TAIL IBIAS NT AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=8
XMS1P NSP VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=8
XMS2P OUTP IBIAS NSP AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=8
XMS1N NSN VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=8
XMS2N OUTN IBIAS NSN AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=8
XMC1P NCP VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=2
XMC2P CTP IBIAS NCP AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=2
XMC1N NCN VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=2
XMC2N CTN IBIAS NCN AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=2
XM1 N1P INP TAIL TAIL sg13_hv_pmos w=10u l=0.5u ng=1 m=8
XM2 N1N INN TAIL TAIL sg13_hv_pmos w=10u l=0.5u ng=1 m=8
XM3 N1P CMC AVSS AVSS sg13_hv_nmos w=4u l=2u ng=1 m=4
XM4 N1N CMC AVSS AVSS sg13_hv_nmos w=4u l=2u ng=1 m=4
XM5 OUTP N1P AVSS AVSS sg13_hv_nmos w=4u l=1u ng=1 m=8
XM6 OUTN N1N AVSS AVSS sg13_hv_nmos w=4u l=1u ng=1 m=8
XRZP N1P ZP AVSS rppd w=1u l=30u
XCCP ZP OUTP cap_cmim w=30u l=30u
XRZN N1N ZN AVSS rppd w=1u l=30u
XCCN ZN OUTN cap_cmim w=30u l=30u
XM7 CMC OUTP CTP CTP sg13_hv_pmos w=2u l=1u ng=1 m=2
XM8 CMR VCM CTP CTP sg13_hv_pmos w=2u l=1u ng=1 m=2
XM9 CMC OUTN CTN CTN sg13_hv_pmos w=2u l=1u ng=1 m=2
XM10 CMR VCM CTN CTN sg13_hv_pmos w=2u l=1u ng=1 m=2
XM11 CMC CMC AVSS AVSS sg13_hv_nmos w=4u l=2u ng=1 m=2
XM12 CMR CMR AVSS AVSS sg13_hv_nmos w=4u l=2u ng=1 m=2
.ends sdm2_ota1

* sdm2_ota2
.subckt sdm2_ota2 INP INN OUTP OUTN VCM IBIAS AVDD AVSS
XMB1 NB VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=2
XMB2 VBP IBIAS NB AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=2
XRB1 VBP NR1 AVSS rppd w=0.5u l=24u
XRB2 NR1 NR2 AVSS rppd w=0.5u l=24u
XRB3 NR2 NR3 AVSS rppd w=0.5u l=24u
XRB4 NR3 IBIAS AVSS rppd w=0.5u l=24u
XMT1 NT VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=4
XMT2 TAIL IBIAS NT AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=4
XMS1P NSP VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=4
XMS2P OUTP IBIAS NSP AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=4
XMS1N NSN VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=4
XMS2N OUTN IBIAS NSN AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=4
XMC1P NCP VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=1
XMC2P CTP IBIAS NCP AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=1
XMC1N NCN VBP AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 m=1
XMC2N CTN IBIAS NCN AVDD sg13_hv_pmos w=20u l=0.4u ng=1 m=1
XM1 N1P INP TAIL TAIL sg13_hv_pmos w=10u l=0.5u ng=1 m=4
XM2 N1N INN TAIL TAIL sg13_hv_pmos w=10u l=0.5u ng=1 m=4
XM3 N1P CMC AVSS AVSS sg13_hv_nmos w=4u l=2u ng=1 m=4
XM4 N1N CMC AVSS AVSS sg13_hv_nmos w=4u l=2u ng=1 m=4
XM5 OUTP N1P AVSS AVSS sg13_hv_nmos w=4u l=1u ng=1 m=4
XM6 OUTN N1N AVSS AVSS sg13_hv_nmos w=4u l=1u ng=1 m=4
XRZP N1P ZP AVSS rppd w=1u l=40u
XCCP ZP OUTP cap_cmim w=25u l=25u
XRZN N1N ZN AVSS rppd w=1u l=40u
XCCN ZN OUTN cap_cmim w=25u l=25u
XM7 CMC OUTP CTP CTP sg13_hv_pmos w=2u l=1u ng=1 m=2
XM8 CMR VCM CTP CTP sg13_hv_pmos w=2u l=1u ng=1 m=2
XM9 CMC OUTN CTN CTN sg13_hv_pmos w=2u l=1u ng=1 m=2
XM10 CMR VCM CTN CTN sg13_hv_pmos w=2u l=1u ng=1 m=2
XM11 CMC CMC AVSS AVSS sg13_hv_nmos w=4u l=2u ng=1 m=2
XM12 CMR CMR AVSS AVSS sg13_hv_nmos w=4u l=2u ng=1 m=2
.ends sdm2_ota2

* sdm2_comp
.subckt sdm2_comp INP INN CK D DB VBN AVDD AVSS
XM27 TP VBN AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XM28 PN INP TP AVSS sg13_hv_nmos w=4u l=2u ng=1 m=4
XM29 PP INN TP AVSS sg13_hv_nmos w=4u l=2u ng=1 m=4
XM30 PN PN AVDD AVDD sg13_hv_pmos w=1u l=4u ng=1 m=1
XM31 PP PP AVDD AVDD sg13_hv_pmos w=1u l=4u ng=1 m=1
XM0 TAIL CK AVSS AVSS sg13_hv_nmos w=4u l=0.45u ng=1 m=4
XM1 XP PP TAIL AVSS sg13_hv_nmos w=4u l=1u ng=1 m=4
XM2 XN PN TAIL AVSS sg13_hv_nmos w=4u l=1u ng=1 m=4
XM3 ON OP XP AVSS sg13_hv_nmos w=4u l=1u ng=1 m=2
XM4 OP ON XN AVSS sg13_hv_nmos w=4u l=1u ng=1 m=2
XM5 ON OP AVDD AVDD sg13_hv_pmos w=4u l=1u ng=1 m=2
XM6 OP ON AVDD AVDD sg13_hv_pmos w=4u l=1u ng=1 m=2
XM7 ON CK AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM8 OP CK AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM9 XP CK AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM10 XN CK AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM11 S ON AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM12 S ON AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM13 R OP AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XM14 R OP AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM15 NQ R AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM16 Q QB NQ AVDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM17 Q R AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM18 Q QB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM19 NQB S AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM20 QB Q NQB AVDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM21 QB S AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM22 QB Q AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM23 DB Q AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM24 DB Q AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM25 D QB AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XM26 D QB AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends sdm2_comp
