* ff_cold_preamp -- preamplified comparator at ff_cold that stopped at 247.155 us
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 rshunt=1e15
.temp -40
.param vdd=3.6
.include @CASE@/cells.spice
.subckt sdm2_core VINP VINN VREFP VREFN IBIAS PHI1 PHI1B PHI1E PHI2 PHI2E D AVDD AVSS
XS1PIN VINP  PHI1  B1P   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS1PIP VINP  PHI1B B1P   AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XS1PAN VREFP RA    B1P   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS1PAP VREFP RAB   B1P   AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XS1PBN VREFN RB    B1P   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS1PBP VREFN RBB   B1P   AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XS1NIN VINN  PHI1  B1N   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS1NIP VINN  PHI1B B1N   AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XS1NAN VREFN RA    B1N   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS1NAP VREFN RAB   B1N   AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XS1NBN VREFP RB    B1N   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS1NBP VREFP RBB   B1N   AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XS1PT  T1P   PHI1E VCM   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS1PS  T1P   PHI2E S1N   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS1NT  T1N   PHI1E VCM   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS1NS  T1N   PHI2E S1P   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XCS1P1 T1P   B1P         cap_cmim     w=12.85u l=12.85u
XCS1P2 T1P   B1P         cap_cmim     w=12.85u l=12.85u
XCS1P3 T1P   B1P         cap_cmim     w=12.85u l=12.85u
XCS1P4 T1P   B1P         cap_cmim     w=12.85u l=12.85u
XCS1N1 T1N   B1N         cap_cmim     w=12.85u l=12.85u
XCS1N2 T1N   B1N         cap_cmim     w=12.85u l=12.85u
XCS1N3 T1N   B1N         cap_cmim     w=12.85u l=12.85u
XCS1N4 T1N   B1N         cap_cmim     w=12.85u l=12.85u
XCF1P1 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P2 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P3 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P4 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P5 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P6 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P7 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P8 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P9 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P10 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P11 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P12 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P13 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P14 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P15 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1P16 S1N   X1P         cap_cmim     w=12.85u l=12.85u
XCF1N1 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N2 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N3 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N4 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N5 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N6 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N7 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N8 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N9 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N10 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N11 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N12 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N13 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N14 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N15 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XCF1N16 S1P   X1N         cap_cmim     w=12.85u l=12.85u
XOTA1  S1P   S1N   X1P   X1N   VCM   IB1   AVDD  AVSS  sdm2_ota1
XS2PI  X1P   PHI1  B2P   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS2PC  B2P   PHI2  VCM   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS2NI  X1N   PHI1  B2N   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS2NC  B2N   PHI2  VCM   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XR2PC  BR2P  PHI1  VCM   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XR2PAN VREFP RA    BR2P  AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XR2PAP VREFP RAB   BR2P  AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XR2PBN VREFN RB    BR2P  AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XR2PBP VREFN RBB   BR2P  AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XR2NC  BR2N  PHI1  VCM   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XR2NAN VREFN RA    BR2N  AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XR2NAP VREFN RAB   BR2N  AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XR2NBN VREFP RB    BR2N  AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XR2NBP VREFP RBB   BR2N  AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XS2PT  T2P   PHI1E VCM   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS2PS  T2P   PHI2E S2N   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS2NT  T2N   PHI1E VCM   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XS2NS  T2N   PHI2E S2P   AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XCS2P1 T2P   B2P         cap_cmim     w=12.85u l=12.85u
XCS2P2 T2P   B2P         cap_cmim     w=12.85u l=12.85u
XCS2N1 T2N   B2N         cap_cmim     w=12.85u l=12.85u
XCS2N2 T2N   B2N         cap_cmim     w=12.85u l=12.85u
XCR2P1 T2P   BR2P        cap_cmim     w=12.85u l=12.85u
XCR2N1 T2N   BR2N        cap_cmim     w=12.85u l=12.85u
XCF2P1 S2N   X2P         cap_cmim     w=12.85u l=12.85u
XCF2P2 S2N   X2P         cap_cmim     w=12.85u l=12.85u
XCF2P3 S2N   X2P         cap_cmim     w=12.85u l=12.85u
XCF2P4 S2N   X2P         cap_cmim     w=12.85u l=12.85u
XCF2N1 S2P   X2N         cap_cmim     w=12.85u l=12.85u
XCF2N2 S2P   X2N         cap_cmim     w=12.85u l=12.85u
XCF2N3 S2P   X2N         cap_cmim     w=12.85u l=12.85u
XCF2N4 S2P   X2N         cap_cmim     w=12.85u l=12.85u
XOTA2  S2P   S2N   X2P   X2N   VCM   IB2   AVDD  AVSS  sdm2_ota2
XCOMP  X2P   X2N   PHI1  D     DB    IBIAS AVDD  AVSS  sdm2_comp
XGAP1 RAB   PHI2  AVDD  AVDD  sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1
XGAP2 RAB   D     AVDD  AVDD  sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1
XGAN1 RAB   PHI2  NGA   AVSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1
XGAN2 NGA   D     AVSS  AVSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1
XIAP  RA    RAB   AVDD  AVDD  sg13_hv_pmos w=2u  l=0.4u  ng=1 m=1
XIAN  RA    RAB   AVSS  AVSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1
XGBP1 RBB   PHI2  AVDD  AVDD  sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1
XGBP2 RBB   DB    AVDD  AVDD  sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1
XGBN1 RBB   PHI2  NGB   AVSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1
XGBN2 NGB   DB    AVSS  AVSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1
XIBP  RB    RBB   AVDD  AVDD  sg13_hv_pmos w=2u  l=0.4u  ng=1 m=1
XIBN  RB    RBB   AVSS  AVSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1
XMB0   IBIAS IBIAS AVSS  AVSS  sg13_hv_nmos w=2u  l=4u    ng=1 m=1
XCB    IBIAS AVSS              cap_cmim     w=20u  l=20u
XMB1   IB1   IBIAS AVSS  AVSS  sg13_hv_nmos w=2u  l=4u    ng=1 m=1
XMB2   IB2   IBIAS AVSS  AVSS  sg13_hv_nmos w=2u  l=4u    ng=1 m=1
XRV1   AVDD  NV1   AVSS        rppd         w=0.5u l=40u
XRV2   NV1   NV2   AVSS        rppd         w=0.5u l=40u
XRV3   NV2   NV3   AVSS        rppd         w=0.5u l=40u
XRV4   NV3   NV4   AVSS        rppd         w=0.5u l=40u
XRV5   NV4   NV5   AVSS        rppd         w=0.5u l=40u
XRV6   NV5   NV6   AVSS        rppd         w=0.5u l=40u
XRV7   NV6   NV7   AVSS        rppd         w=0.5u l=40u
XRV8   NV7   VCM   AVSS        rppd         w=0.5u l=40u
XRV9   VCM   NV9   AVSS        rppd         w=0.5u l=40u
XRV10  NV9   NV10  AVSS        rppd         w=0.5u l=40u
XRV11  NV10  NV11  AVSS        rppd         w=0.5u l=40u
XRV12  NV11  NV12  AVSS        rppd         w=0.5u l=40u
XRV13  NV12  NV13  AVSS        rppd         w=0.5u l=40u
XRV14  NV13  NV14  AVSS        rppd         w=0.5u l=40u
XRV15  NV14  NV15  AVSS        rppd         w=0.5u l=40u
XRV16  NV15  AVSS  AVSS        rppd         w=0.5u l=40u
XCV    VCM   AVSS              cap_cmim     w=60u  l=60u
.ends sdm2_core
.subckt sdm2_logic_xspice clk rstn d phi1 phi1e phi2 phi2e phi1b phi2b dout  params: tno=10n te=5n
.param base = 1p
.model early   d_and  rise_delay={base}      fall_delay={base}
.model late    d_and  rise_delay={base}      fall_delay={te + base}
.model lateb   d_nand rise_delay={te + base} fall_delay={base}
.model holdoff d_or   rise_delay={base}      fall_delay={tno}
aphi1e [clk rstn ~hold2] phi1e early
aphi1  [clk rstn ~hold2] phi1  late
aphi1b [clk rstn ~hold2] phi1b lateb
ahold1 [phi1 phi1e]      hold1 holdoff
aphi2e [~clk rstn ~hold1] phi2e early
aphi2  [~clk rstn ~hold1] phi2  late
aphi2b [~clk rstn ~hold1] phi2b lateb
ahold2 [phi2 phi2e]       hold2 holdoff
aoutreg d clk null ~rstn dout null outreg
.model outreg d_dff clk_delay={base} reset_delay={base} rise_delay={base} fall_delay={base} ic=0
.ends sdm2_logic_xspice
.param sig_n     = 0
.param nz_sizing = 1
.subckt noise_branch IN T B VCM PHI PHIB PHIE AVDD
XSN   IN    PHI   B     0     sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XSP   IN    PHIB  B     AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XST   T     PHIE  VCM   0     sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XCS1  T     B           cap_cmim     w=12.85u l=12.85u
XCS2  T     B           cap_cmim     w=12.85u l=12.85u
XCS3  T     B           cap_cmim     w=12.85u l=12.85u
XCS4  T     B           cap_cmim     w=12.85u l=12.85u
.ends noise_branch
.subckt noise_ota1 DRVP DRVN VCM AVDD
XDUT  SUMP  SUMN  XP    XN    VCM   IBIAS AVDD  0     sdm2_ota1
ISINK IBIAS 0     5u
.nodeset v(IBIAS)={vdd - 1.2}
XCFP1  SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP2  SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP3  SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP4  SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP5  SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP6  SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP7  SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP8  SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP9  SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP10 SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP11 SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP12 SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP13 SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP14 SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP15 SUMN XP   cap_cmim w=12.85u l=12.85u
XCFP16 SUMN XP   cap_cmim w=12.85u l=12.85u
XCFN1  SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN2  SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN3  SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN4  SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN5  SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN6  SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN7  SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN8  SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN9  SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN10 SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN11 SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN12 SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN13 SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN14 SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN15 SUMP XN   cap_cmim w=12.85u l=12.85u
XCFN16 SUMP XN   cap_cmim w=12.85u l=12.85u
XCSP1  SUMP DRVP cap_cmim w=12.85u l=12.85u
XCSP2  SUMP DRVP cap_cmim w=12.85u l=12.85u
XCSP3  SUMP DRVP cap_cmim w=12.85u l=12.85u
XCSP4  SUMP DRVP cap_cmim w=12.85u l=12.85u
XCSN1  SUMN DRVN cap_cmim w=12.85u l=12.85u
XCSN2  SUMN DRVN cap_cmim w=12.85u l=12.85u
XCSN3  SUMN DRVN cap_cmim w=12.85u l=12.85u
XCSN4  SUMN DRVN cap_cmim w=12.85u l=12.85u
CPP    SUMP 0    0.2p
CPN    SUMN 0    0.2p
COP    XP   0    0.2p
CON    XN   0    0.2p
ETN    TN   VCM  XP   XN   0.5
RTN    TN   SUMN 1e9
ETP    TP   VCM  XN   XP   0.5
RTP    TP   SUMP 1e9
.ends noise_ota1
.if (nz_sizing == 1)
VNZDD  NZDD  0 {vdd}
VNZCM  NZCM  0 {vdd/2}
VNZIN  NZIN  0 {vdd/2}       ac 1
VNZREF NZREF 0 {vdd/2 + 0.5} ac 1
VNZDP  NZDP  0 {vdd/2}       ac 1
VNZDN  NZDN  0 {vdd/2}
XNZIN  NZIN  NZT1 NZB1 NZCM NZDD 0 NZDD NZDD noise_branch
XNZREF NZREF NZT2 NZB2 NZCM NZDD 0 NZDD NZDD noise_branch
XNZOTA NZDP  NZDN NZCM NZDD noise_ota1
.endif
.param vdd    = 3.3
.param fclk   = 1.024meg
.param tclk   = {1/fclk}
.param points = 8192
.param vfs    = 1
.param dc     = 0
.param amp    = 0.5
.param tone   = {8*fclk/points}
.param edge   = 1n
vavdd avdd 0 {vdd}
vrefp vrefp 0 {vdd/2 + vfs/2}
vrefn vrefn 0 {vdd/2 - vfs/2}
vinp  vinps 0 sin({vdd/2 + dc*vfs/2} {amp*vfs/2} {tone})
vinn  vinns 0 sin({vdd/2 - dc*vfs/2} {-amp*vfs/2} {tone})
vnoisep vinp vinps trrandom(2 {tclk} {tclk/2 + edge/2} {sig_n} 0)
vnoisen vinn vinns trrandom(2 {tclk} {tclk/2 + edge/2} {sig_n} 0)
vclk  clk  0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2 - edge} {tclk})
vrstn rstn 0 pwl(0 0 {0.3*tclk} 0 {0.3*tclk + edge} {vdd})
.if (nz_sizing == 0)
abridge_in [clk rstn d] [clk_d rstn_d d_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
xlogic clk_d rstn_d d_d phi1_d phi1e_d phi2_d phi2e_d phi1b_d phi2b_d dout_d sdm2_logic_xspice
abridge_out [phi1_d phi1e_d phi2_d phi2e_d phi1b_d phi2b_d dout_d] [phi1 phi1e phi2 phi2e phi1b phi2b dout] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
ibias avdd ibias 5u
xcore vinp vinn vrefp vrefn ibias phi1 phi1b phi1e phi2 phi2e d avdd 0 sdm2_core
.ic v(xcore.s1p)={vdd/2} v(xcore.s1n)={vdd/2} v(xcore.s2p)={vdd/2} v(xcore.s2n)={vdd/2}    v(xcore.t1p)={vdd/2} v(xcore.t1n)={vdd/2} v(xcore.t2p)={vdd/2} v(xcore.t2n)={vdd/2}    v(xcore.b1p)={vdd/2} v(xcore.b1n)={vdd/2} v(xcore.b2p)={vdd/2} v(xcore.b2n)={vdd/2}    v(xcore.br2p)={vdd/2} v(xcore.br2n)={vdd/2} v(xcore.x1p)={vdd/2} v(xcore.x1n)={vdd/2}    v(xcore.x2p)={vdd/2} v(xcore.x2n)={vdd/2}
.endif
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
setcs outdir = `printenv SIGNOFF_DIR || pwd`
setplot new
set nz_sizes = $curplot
let nz_pulse = @vclk[pulse]
let nz_fclk  = 1/nz_pulse[6]
let nz_ok    = 0
noise v(nzt1,nzb1) vnzin dec 20 10 10g
setplot previous
set nz_spectrum = $curplot
let nz_power = onoise_spectrum*onoise_spectrum
let nz_last  = length(frequency) - 1
let nz_clock = {$nz_sizes}.nz_fclk
let nz_k     = 0
while (nz_k lt nz_last) and (frequency[nz_k] lt nz_clock)
let nz_k = nz_k + 1
end
let nz_white = nz_power[nz_k]
while (nz_k lt nz_last) and (nz_power[nz_k] gt nz_white/2)
let nz_k = nz_k + 1
end
let nz_found = (nz_k gt 0) and (nz_power[nz_k] le nz_white/2)
let nz_slope = ln(nz_power[nz_k]/nz_power[nz_k-1])/ln(frequency[nz_k]/frequency[nz_k-1])
let nz_edge  = frequency[nz_k-1]*exp(ln(nz_white/2/nz_power[nz_k-1])/nz_slope)
setplot $nz_sizes
let ktc1_found = {$nz_spectrum}.nz_found
let ktc1_bandwidth_mhz = {$nz_spectrum}.nz_edge/1e6
let nz_top = 100*ktc1_bandwidth_mhz*1e6
noise v(nzt1,nzb1) vnzin dec 20 10 $&nz_top
set nz_total = $curplot
setplot $nz_sizes
let nz_full = {$nz_total}.onoise_total
let nz_top = nz_top/2
noise v(nzt1,nzb1) vnzin dec 20 10 $&nz_top
set nz_total = $curplot
setplot $nz_sizes
let ktc1_octave_pct = 100*(1 - ({$nz_total}.onoise_total/nz_full)^2)
let ktc1_uv = nz_full*1e6
noise v(nzt2,nzb2) vnzref dec 20 10 10g
setplot previous
set nz_spectrum = $curplot
let nz_power = onoise_spectrum*onoise_spectrum
let nz_last  = length(frequency) - 1
let nz_clock = {$nz_sizes}.nz_fclk
let nz_k     = 0
while (nz_k lt nz_last) and (frequency[nz_k] lt nz_clock)
let nz_k = nz_k + 1
end
let nz_white = nz_power[nz_k]
while (nz_k lt nz_last) and (nz_power[nz_k] gt nz_white/2)
let nz_k = nz_k + 1
end
let nz_found = (nz_k gt 0) and (nz_power[nz_k] le nz_white/2)
let nz_slope = ln(nz_power[nz_k]/nz_power[nz_k-1])/ln(frequency[nz_k]/frequency[nz_k-1])
let nz_edge  = frequency[nz_k-1]*exp(ln(nz_white/2/nz_power[nz_k-1])/nz_slope)
setplot $nz_sizes
let ktc2_found = {$nz_spectrum}.nz_found
let ktc2_bandwidth_mhz = {$nz_spectrum}.nz_edge/1e6
let nz_top = 100*ktc2_bandwidth_mhz*1e6
noise v(nzt2,nzb2) vnzref dec 20 10 $&nz_top
set nz_total = $curplot
setplot $nz_sizes
let nz_full = {$nz_total}.onoise_total
let nz_top = nz_top/2
noise v(nzt2,nzb2) vnzref dec 20 10 $&nz_top
set nz_total = $curplot
setplot $nz_sizes
let ktc2_octave_pct = 100*(1 - ({$nz_total}.onoise_total/nz_full)^2)
let ktc2_uv = nz_full*1e6
noise v(xnzota.sump,xnzota.sumn) vnzdp dec 20 10 10g
setplot previous
set nz_spectrum = $curplot
let nz_power = onoise_spectrum*onoise_spectrum
let nz_last  = length(frequency) - 1
let nz_clock = {$nz_sizes}.nz_fclk
let nz_k     = 0
while (nz_k lt nz_last) and (frequency[nz_k] lt nz_clock)
let nz_k = nz_k + 1
end
let nz_white = nz_power[nz_k]
while (nz_k lt nz_last) and (nz_power[nz_k] gt nz_white/2)
let nz_k = nz_k + 1
end
let nz_found = (nz_k gt 0) and (nz_power[nz_k] le nz_white/2)
let nz_slope = ln(nz_power[nz_k]/nz_power[nz_k-1])/ln(frequency[nz_k]/frequency[nz_k-1])
let nz_edge  = frequency[nz_k-1]*exp(ln(nz_white/2/nz_power[nz_k-1])/nz_slope)
setplot $nz_sizes
let ota_found = {$nz_spectrum}.nz_found
let ota_bandwidth_mhz = {$nz_spectrum}.nz_edge/1e6
let nz_top = 100*ota_bandwidth_mhz*1e6
noise v(xnzota.sump,xnzota.sumn) vnzdp dec 20 10 $&nz_top
set nz_total = $curplot
setplot $nz_sizes
let nz_full = {$nz_total}.onoise_total
let nz_top = nz_top/2
noise v(xnzota.sump,xnzota.sumn) vnzdp dec 20 10 $&nz_top
set nz_total = $curplot
setplot $nz_sizes
let ota_octave_pct = 100*(1 - ({$nz_total}.onoise_total/nz_full)^2)
let ota_uv = nz_full*1e6/sqrt(2)
noise v(xnzota.sump,xnzota.sumn) vnzdp dec 20 10 4k
set nz_total = $curplot
setplot $nz_sizes
let nz_inband = ({$nz_total}.onoise_total^2 - {$nz_spectrum}.nz_white*3990.0)/2
let nz_inband = nz_inband*(nz_inband gt 0)
let ota_flicker_uv = sqrt(nz_inband)*1e6
let nz_sigma    = sqrt(ktc1_uv^2 + ktc2_uv^2 + ota_uv^2)*1e-6
let sig_n_uv    = nz_sigma*1e6
let nz_osr      = nz_fclk/(2*4000.0)
let ota_flicker_pct = 100*ota_flicker_uv^2/(sig_n_uv^2/nz_osr)
print ktc1_uv ktc2_uv ota_uv sig_n_uv
print ktc1_bandwidth_mhz ktc2_bandwidth_mhz ota_bandwidth_mhz
print ktc1_octave_pct ktc2_octave_pct ota_octave_pct
print ota_flicker_uv ota_flicker_pct
let nz_ok = (nz_fclk gt 0) and ktc1_found and (ktc1_octave_pct lt 1) and (ktc1_uv gt 0) and ktc2_found and (ktc2_octave_pct lt 1) and (ktc2_uv gt 0) and ota_found and (ota_octave_pct lt 1) and (ota_uv gt 0) and (sig_n_uv gt 0)
if nz_ok eq 0
echo "Error: noise sizing: no clock, a bandwidth past the sweep, an integral not converged or a part not positive"
quit 1
end
alterparam sig_n = $&nz_sigma
alterparam nz_sizing = 0
reset
option gmin=1e-10
option numdgt=12
option pivrel=0.1
save v(dout)
stop when time > 250u
tran 50n 8.6496m 250u 50n
let tend = time[length(time)-1]
print tend
.endc
.end
