* ---------------------------------------------------------------------------
* larger_n.spice -- two pairs past 20 %: TAIL 30 % with OUTN larger, OUTP-INP 50 % with OUTP larger
* ---------------------------------------------------------------------------
.subckt half INP INN OUTP OUTN TAIL AVSS
C0 OUTP TAIL 3.5f
C1 OUTN TAIL 5f
C2 INP OUTP 2f
C3 INN OUTN 1f
C4 OUTP OUTN 3f
C5 OUTP AVSS 10f
C6 OUTN AVSS 10f
.ends half
