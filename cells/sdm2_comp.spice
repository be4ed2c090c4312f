* ---------------------------------------------------------------------------
* sdm2_comp.spice -- comparator: preamplifier, regenerative latch, SR latch
* ---------------------------------------------------------------------------
.subckt sdm2_comp INP INN CK D DB VBN AVDD AVSS

* preamplifier
* The loads are NMOS diodes of the latch pair's type, so the pair mirrors
* them and its tail rises only to about 1 V while CK is low. The diodes sink
* the charge that this edge pushes into PP and PN.
XM32   VBP   VBN   AVSS  AVSS  sg13_hv_nmos w=1u  l=4u    ng=1 m=1
XM33   VBP   VBP   AVDD  AVDD  sg13_hv_pmos w=1u  l=4u    ng=1 m=1
XM27   TP    VBP   AVDD  AVDD  sg13_hv_pmos w=1u  l=4u    ng=1 m=1
XM28   PN    INP   TP    AVDD  sg13_hv_pmos w=4u  l=2u    ng=1 m=4
XM29   PP    INN   TP    AVDD  sg13_hv_pmos w=4u  l=2u    ng=1 m=4
XM30   PN    PN    AVSS  AVSS  sg13_hv_nmos w=1u  l=4u    ng=1 m=1
XM31   PP    PP    AVSS  AVSS  sg13_hv_nmos w=1u  l=4u    ng=1 m=1

* regenerative latch
* CK high evaluates, CK low resets ON, OP, XP and XN to AVDD, so no
* decision is carried into the next one.
XM0    TAIL  CK    AVSS  AVSS  sg13_hv_nmos w=4u  l=0.45u ng=1 m=4
XM1    XP    PP    TAIL  AVSS  sg13_hv_nmos w=4u  l=1u    ng=1 m=4
XM2    XN    PN    TAIL  AVSS  sg13_hv_nmos w=4u  l=1u    ng=1 m=4
XM3    ON    OP    XP    AVSS  sg13_hv_nmos w=4u  l=1u    ng=1 m=2
XM4    OP    ON    XN    AVSS  sg13_hv_nmos w=4u  l=1u    ng=1 m=2
XM5    ON    OP    AVDD  AVDD  sg13_hv_pmos w=4u  l=1u    ng=1 m=2
XM6    OP    ON    AVDD  AVDD  sg13_hv_pmos w=4u  l=1u    ng=1 m=2

* reset
XM7    ON    CK    AVDD  AVDD  sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1
XM8    OP    CK    AVDD  AVDD  sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1
XM9    XP    CK    AVDD  AVDD  sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1
XM10   XN    CK    AVDD  AVDD  sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1

* set and reset drivers
* The SR latch loads ON and OP through these inverters only. Its own inputs
* load them by a capacitance that depends on the stored state, which gave
* 19 mV of offset towards the last decision when ON and OP drove it directly.
XM11   S     ON    AVDD  AVDD  sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1
XM12   S     ON    AVSS  AVSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM13   R     OP    AVDD  AVDD  sg13_hv_pmos w=1u  l=0.4u  ng=1 m=1
XM14   R     OP    AVSS  AVSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* SR latch
XM15   NQ    R     AVDD  AVDD  sg13_hv_pmos w=2u  l=0.4u  ng=1 m=1
XM16   Q     QB    NQ    AVDD  sg13_hv_pmos w=2u  l=0.4u  ng=1 m=1
XM17   Q     R     AVSS  AVSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM18   Q     QB    AVSS  AVSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM19   NQB   S     AVDD  AVDD  sg13_hv_pmos w=2u  l=0.4u  ng=1 m=1
XM20   QB    Q     NQB   AVDD  sg13_hv_pmos w=2u  l=0.4u  ng=1 m=1
XM21   QB    S     AVSS  AVSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XM22   QB    Q     AVSS  AVSS  sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* output buffers
XM23   DB    Q     AVDD  AVDD  sg13_hv_pmos w=2u  l=0.4u  ng=1 m=1
XM24   DB    Q     AVSS  AVSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1
XM25   D     QB    AVDD  AVDD  sg13_hv_pmos w=2u  l=0.4u  ng=1 m=1
XM26   D     QB    AVSS  AVSS  sg13_hv_nmos w=1u  l=0.45u ng=1 m=1

.ends sdm2_comp
