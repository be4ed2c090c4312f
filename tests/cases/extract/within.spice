* ---------------------------------------------------------------------------
* within.spice -- OUTN 0.9 % over ref.spice (OUTN-AVSS 2.1261 fF)
* ---------------------------------------------------------------------------
* Otherwise the same as equal.spice.
.subckt pair INP INN OUTP OUTN BIAS AVDD AVSS
X0 OUTP INP a_10_20 AVSS sg13_hv_nmos w=2u l=1u M=2
X2 a_10_20 INN OUTN AVSS sg13_hv_nmos w=2u l=1u M=2
X4 a_10_20 BIAS AVSS AVSS sg13_hv_nmos w=4u l=2u
X6 AVDD a_200_1000 AVSS rppd l=10u w=0.5u
X7 a_200_1000 OUTP AVSS rppd l=10u w=0.5u
X8 a_n200_1000 AVDD AVSS rppd l=10u w=0.5u
X9 OUTN a_n200_1000 AVSS rppd l=10u w=0.5u
C0 AVSS OUTP 1.5f
C1 OUTP AVSS 0.5f
C2 OUTN AVSS 2.1261f
C3 a_10_20 AVSS 1.2f
C4 OUTP a_10_20 0.5f
C5 OUTN a_10_20 0.4f
C6 INP OUTP 300a
C7 INN OUTN 0.3fF
C8 a_200_1000 AVSS 8e-16
C9 a_n200_1000 AVSS 8e-16
C10 a_200_1000 OUTP 0.2f
C11 a_600_0 AVSS 0.6f $ **FLOATING
C12 a_600_0 OUTP 0.1f
C13 a_n600_0 AVSS 0.6f $ **FLOATING
C14 a_n600_0 OUTN 0.1f
C15 AVDD AVSS 5f
C16 a_1000_0 0 0.3f
Rtie0 a_600_0 0 1e15
Rtie1 a_n600_0 0 1e15
Rtie2 a_1000_0 0 1e15
.ends pair
