* ---------------------------------------------------------------------------
* small.spice -- OUTP-INN 0.99 fF against OUTN-INP 0.1 fF, under 1 fF and ignored
* ---------------------------------------------------------------------------
.subckt half INP INN OUTP OUTN TAIL AVSS
C0 OUTP TAIL 5f
C1 OUTN TAIL 5f
C2 INP OUTP 2f
C3 INN OUTN 2f
C4 OUTP OUTN 3f
C5 OUTP AVSS 10f
C6 OUTN AVSS 10f
C7 OUTP INN 0.99f
C8 OUTN INP 0.1f
.ends half
