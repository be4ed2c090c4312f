* ---------------------------------------------------------------------------
* ref.spice -- a small pair as signoff extracts it
* ---------------------------------------------------------------------------
* Every finger is its own device, the end dummy is kept, inner nets carry
* lower-case names and the loose pieces carry their places. The other cases
* in this folder are the same pair as extract/extract.tcl writes it.
.subckt pair INP INN OUTP OUTN BIAS AVDD AVSS
X0 OUTP INP tail AVSS sg13_hv_nmos w=2u l=1u
X1 tail INP OUTP AVSS sg13_hv_nmos w=2u l=1u
X2 OUTN INN tail AVSS sg13_hv_nmos w=2u l=1u
X3 tail INN OUTN AVSS sg13_hv_nmos w=2u l=1u
X4 tail BIAS AVSS AVSS sg13_hv_nmos w=4u l=2u
X5 AVSS AVSS AVSS AVSS sg13_hv_nmos w=2u l=1u
X6 AVDD net_1_5 AVSS rppd w=0.5u l=10u
X7 net_1_5 OUTP AVSS rppd w=0.5u l=10u
X8 AVDD net_n1_5 AVSS rppd w=0.5u l=10u
X9 net_n1_5 OUTN AVSS rppd w=0.5u l=10u
Cw0 OUTP AVSS 2e-15
Cw1 OUTN AVSS 2.1e-15
Cw2 tail AVSS 1.2e-15
Cw3 OUTP tail 5e-16
Cw4 OUTN tail 4e-16
Cw5 INP OUTP 3e-16
Cw6 INN OUTN 3e-16
Cw7 net_1_5 AVSS 8e-16
Cw8 net_n1_5 AVSS 8e-16
Cw9 net_1_5 OUTP 2e-16
Cw10 net_3_0 AVSS 6e-16
Cw11 net_3_0 OUTP 1e-16
Cw12 net_n3_0 AVSS 6e-16
Cw13 net_n3_0 OUTN 1e-16
Cw14 AVDD AVSS 5e-15
Cw15 net_5_0 0 3e-16
Rfloat0 net_3_0 0 1e15
Rfloat1 net_n3_0 0 1e15
Rfloat2 net_5_0 0 1e15
.ends pair
