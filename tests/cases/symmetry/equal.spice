* ---------------------------------------------------------------------------
* equal.spice -- every coupling equal to its mirror image
* ---------------------------------------------------------------------------
.subckt half INP INN OUTP OUTN TAIL AVSS
C0 OUTP TAIL 5f
C1 OUTN TAIL 5f
C2 INP OUTP 2f
C3 INN OUTN 2f
C4 OUTP OUTN 3f
C5 OUTP AVSS 10f
C6 OUTN AVSS 10f
.ends half
