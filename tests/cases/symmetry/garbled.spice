* ---------------------------------------------------------------------------
* garbled.spice -- equal.spice with a value that is no number
* ---------------------------------------------------------------------------
.subckt half INP INN OUTP OUTN TAIL AVSS
C0 OUTP TAIL 5f
C1 OUTN TAIL 5f
C2 INP OUTP 2f
C3 INN OUTN two
C4 OUTP OUTN 3f
C5 OUTP AVSS 10f
C6 OUTN AVSS 10f
.ends half
