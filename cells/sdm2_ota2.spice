* ---------------------------------------------------------------------------
* sdm2_ota2.spice -- second integrator OTA, 5 uA drawn out of IBIAS
* ---------------------------------------------------------------------------
.subckt sdm2_ota2 INP INN OUTP OUTN VCM IBIAS AVDD AVSS

* bias mirror, reference branch
* IBIAS is the bottom of RB1..RB4, so the cascode gates sit I*R below VBP.
* The cascodes run at a fifth of the current density of the bottom devices,
* which adds a drop that rises with temperature as their vdsat does.
XMB1   NB    VBP   AVDD  AVDD  sg13_hv_pmos w=10u l=1u   ng=1 m=2
XMB2   VBP   IBIAS NB    AVDD  sg13_hv_pmos w=20u l=0.4u ng=1 m=2
XRB1   VBP   NR1   AVSS        rppd         w=0.5u l=24u
XRB2   NR1   NR2   AVSS        rppd         w=0.5u l=24u
XRB3   NR2   NR3   AVSS        rppd         w=0.5u l=24u
XRB4   NR3   IBIAS AVSS        rppd         w=0.5u l=24u

* mirror outputs
XMT1   NT    VBP   AVDD  AVDD  sg13_hv_pmos w=10u l=1u   ng=1 m=4
XMT2   TAIL  IBIAS NT    AVDD  sg13_hv_pmos w=20u l=0.4u ng=1 m=4
XMS1P  NSP   VBP   AVDD  AVDD  sg13_hv_pmos w=10u l=1u   ng=1 m=4
XMS2P  OUTP  IBIAS NSP   AVDD  sg13_hv_pmos w=20u l=0.4u ng=1 m=4
XMS1N  NSN   VBP   AVDD  AVDD  sg13_hv_pmos w=10u l=1u   ng=1 m=4
XMS2N  OUTN  IBIAS NSN   AVDD  sg13_hv_pmos w=20u l=0.4u ng=1 m=4
XMC1P  NCP   VBP   AVDD  AVDD  sg13_hv_pmos w=10u l=1u   ng=1 m=1
XMC2P  CTP   IBIAS NCP   AVDD  sg13_hv_pmos w=20u l=0.4u ng=1 m=1
XMC1N  NCN   VBP   AVDD  AVDD  sg13_hv_pmos w=10u l=1u   ng=1 m=1
XMC2N  CTN   IBIAS NCN   AVDD  sg13_hv_pmos w=20u l=0.4u ng=1 m=1

* input pair and loads
* The pair's bulk is its own tail, which takes the body effect out of its
* gate-source voltage and leaves the tail cascode room at VCM + 0.3 V.
XM1    N1P   INP   TAIL  TAIL  sg13_hv_pmos w=10u l=0.5u ng=1 m=4
XM2    N1N   INN   TAIL  TAIL  sg13_hv_pmos w=10u l=0.5u ng=1 m=4
XM3    N1P   CMC   AVSS  AVSS  sg13_hv_nmos w=4u  l=2u   ng=1 m=4
XM4    N1N   CMC   AVSS  AVSS  sg13_hv_nmos w=4u  l=2u   ng=1 m=4

* second stage and compensation
XM5    OUTP  N1P   AVSS  AVSS  sg13_hv_nmos w=4u  l=1u   ng=1 m=4
XM6    OUTN  N1N   AVSS  AVSS  sg13_hv_nmos w=4u  l=1u   ng=1 m=4
XRZP   N1P   ZP    AVSS        rppd         w=1u  l=40u
XCCP   ZP    OUTP              cap_cmim     w=25u l=25u
XRZN   N1N   ZN    AVSS        rppd         w=1u  l=40u
XCCN   ZN    OUTN              cap_cmim     w=25u l=25u

* common-mode feedback
* Each pair has its bulk on its own tail node. With the bulk at AVDD the tail
* cascode runs out of headroom at 3.0 V and 125 C.
XM7    CMC   OUTP  CTP   CTP   sg13_hv_pmos w=2u  l=1u   ng=1 m=2
XM8    CMR   VCM   CTP   CTP   sg13_hv_pmos w=2u  l=1u   ng=1 m=2
XM9    CMC   OUTN  CTN   CTN   sg13_hv_pmos w=2u  l=1u   ng=1 m=2
XM10   CMR   VCM   CTN   CTN   sg13_hv_pmos w=2u  l=1u   ng=1 m=2
XM11   CMC   CMC   AVSS  AVSS  sg13_hv_nmos w=4u  l=2u   ng=1 m=2
XM12   CMR   CMR   AVSS  AVSS  sg13_hv_nmos w=4u  l=2u   ng=1 m=2

.ends sdm2_ota2
