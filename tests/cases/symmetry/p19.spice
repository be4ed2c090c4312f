* ---------------------------------------------------------------------------
* p19.spice -- OUTN-TAIL 19 % under OUTP-TAIL (4.05 fF against 5 fF)
* ---------------------------------------------------------------------------
.subckt half INP INN OUTP OUTN TAIL AVSS
C0 OUTP TAIL 5f
C1 OUTN TAIL 4.05f
C2 INP OUTP 2f
C3 INN OUTN 2f
C4 OUTP OUTN 3f
C5 OUTP AVSS 10f
C6 OUTN AVSS 10f
.ends half
