* ---------------------------------------------------------------------------
* sdm2_core.spice -- both integrators, switches, OTAs, comparator, bias
* ---------------------------------------------------------------------------
.subckt sdm2_core VINP VINN VREFP VREFN IBIAS PHI1 PHI1B PHI1E PHI2 PHI2E D AVDD AVSS

* first integrator, input and reference switches
* Cs1 samples the input in PHI1 and takes the reference that D selects in
* PHI2; its top plate is at VCM in PHI1E and on the summing node in PHI2E.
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

* first integrator, capacitors of 0.25 pF units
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

* second integrator, switches
* Cs2 samples the first integrator's output in PHI1 and goes to VCM in PHI2.
* Cr2 sits at VCM in PHI1 and takes the selected reference in PHI2, which
* gives the second integrator's feedback coefficient 0.25 (Cr2/Cf2).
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

* second integrator, capacitors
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

* comparator, clocked by PHI1, its preamplifier biased from the IBIAS diode
XCOMP  X2P   X2N   PHI1  D     DB    IBIAS AVDD  AVSS  sdm2_comp

* reference selection
* RA connects VREFP to the P side in PHI2 when D is 1, RB when D is 0.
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

* bias: IBIAS sinks into a diode, and two copies draw 5 uA out of each OTA
XMB0   IBIAS IBIAS AVSS  AVSS  sg13_hv_nmos w=2u  l=4u    ng=1 m=1
XCB    IBIAS AVSS              cap_cmim     w=20u  l=20u
XMB1   IB1   IBIAS AVSS  AVSS  sg13_hv_nmos w=2u  l=4u    ng=1 m=1
XMB2   IB2   IBIAS AVSS  AVSS  sg13_hv_nmos w=2u  l=4u    ng=1 m=1

* VCM divider, 16 x 20.5 kOhm, about 10 uA at 3.3 V, and its decoupling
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
