* pair, extracted flat by Magic with parallel devices merged into m
* written by extract/extract.tcl from build/gds/pair.gds; do not edit
.subckt pair INP INN OUTP OUTN BIAS AVSS
X0 OUTP INP TAIL AVSS sg13_hv_nmos ad=7e-13 pd=4e-06 as=5e-13 ps=3e-06 w=2u l=1u M=2 pre_layout=0
X1 TAIL INN OUTN AVSS sg13_hv_nmos ad=5e-13 pd=3e-06 as=5e-13 ps=3e-06 w=2u l=1u M=2 pre_layout=0
X2 AVSS BIAS TAIL AVSS sg13_hv_nmos ad=1e-12 pd=5e-06 as=1e-12 ps=5e-06 w=4u l=2u pre_layout=0
C0 a_600_0 AVSS 6e-16
C1 a_600_0 INP 4e-19
C2 AVSS OUTP 2e-15
C3 OUTP TAIL 5e-16
.ends pair
