* ---------------------------------------------------------------------------
* noise_sizing.spice -- fixtures that size the sampled noise sources
* ---------------------------------------------------------------------------
*
* A deck takes this file with `.include $ROOT/benches/noise_sizing.spice`
* and runs the sizing lines that benches/noise_decks.tcl writes into its
* control script. Those lines set sig_n, the rms of each source per side in
* volts, clear nz_sizing and reset. The reset reads the netlist again, and
* the .if below then leaves the fixtures out of the transient.
.param sig_n     = 0
.param nz_sizing = 1

* ---------------------------------------------------------------------------
* sampling branch of the first integrator
* ---------------------------------------------------------------------------

* Cs1 as four units with a transmission gate on its bottom plate and an NMOS
* switch from its top plate to VCM, sized as in sdm2_core. With IN at the
* input it is the PHI1 network, with IN at VREFP and VCM standing for the
* summing node it is the PHI2 network.
.subckt noise_branch IN T B VCM PHI PHIB PHIE AVDD
XSN   IN    PHI   B     0     sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XSP   IN    PHIB  B     AVDD  sg13_hv_pmos w=8u  l=0.4u  ng=1 m=1
XST   T     PHIE  VCM   0     sg13_hv_nmos w=4u  l=0.45u ng=1 m=1
XCS1  T     B           cap_cmim     w=12.85u l=12.85u
XCS2  T     B           cap_cmim     w=12.85u l=12.85u
XCS3  T     B           cap_cmim     w=12.85u l=12.85u
XCS4  T     B           cap_cmim     w=12.85u l=12.85u
.ends noise_branch

* ---------------------------------------------------------------------------
* first integrator in phase 2
* ---------------------------------------------------------------------------

* sdm2_ota1 with Cf1 (16 units) and Cs1 (4 units) on each side, Cs1's bottom
* plate on DRVP and DRVN, and the loads of benches/ota1.sp in phase 2: 0.2 pF
* at each summing node and 0.2 pF of wiring at each output.
*
* The summing nodes take their DC level through 1 GOhm ties to VCM plus half
* the differential output, as in benches/ota1.sp.
.subckt noise_ota1 DRVP DRVN VCM AVDD
XDUT  SUMP  SUMN  XP    XN    VCM   IBIAS AVDD  0     sdm2_ota1
ISINK IBIAS 0     5u
.nodeset v(IBIAS)={vdd - 1.2}

* capacitors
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

* summing-node ties
ETN    TN   VCM  XP   XN   0.5
RTN    TN   SUMN 1e9
ETP    TP   VCM  XN   XP   0.5
RTP    TP   SUMP 1e9
.ends noise_ota1

* ---------------------------------------------------------------------------
* instances
* ---------------------------------------------------------------------------

* The gates are held on. VNZREF sits at VREFP of a 1 V full scale. The AC
* magnitudes only name the sources as .noise inputs. The DC values carry no
* 'dc' keyword, because benches/sndr.sp has a parameter of that name, which
* ngspice puts in place of the keyword.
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
