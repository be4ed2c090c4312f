* ---------------------------------------------------------------------------
* larger_p.spice -- two pairs past 20 %: TAIL 30 % with OUTP larger, OUTN-INN 50 % with OUTN larger
* ---------------------------------------------------------------------------
.subckt half INP INN OUTP OUTN TAIL AVSS
C0 OUTP TAIL 5f
C1 OUTN TAIL 3.5f
C2 INP OUTP 1f
C3 INN OUTN 2f
C4 OUTP OUTN 3f
C5 OUTP AVSS 10f
C6 OUTN AVSS 10f
.ends half
