* ---------------------------------------------------------------------------
* oneside.spice -- OUTN-INP 1.5 fF with no OUTP-INN at all
* ---------------------------------------------------------------------------
.subckt half INP INN OUTP OUTN TAIL AVSS
C0 OUTP TAIL 5f
C1 OUTN TAIL 5f
C2 INP OUTP 2f
C3 INN OUTN 2f
C4 OUTP OUTN 3f
C5 OUTP AVSS 10f
C6 OUTN AVSS 10f
C7 OUTN INP 1.5f
.ends half
