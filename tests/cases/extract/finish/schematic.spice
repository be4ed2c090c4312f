* schematic.spice -- the small pair that raw.spice extracts
.subckt pair INP INN OUTP OUTN BIAS AVSS
XM1 OUTP INP TAIL AVSS sg13_hv_nmos w=4u l=1u
XM2 OUTN INN TAIL AVSS sg13_hv_nmos w=4u l=1u
XM3 TAIL BIAS AVSS AVSS sg13_hv_nmos w=4u l=2u
.ends pair
