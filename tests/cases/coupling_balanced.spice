* halves that mirror each other exactly
.subckt stage sump sumn outp outn amp strb avss
C1 sump amp 5f
C2 sumn amp 5f
C3 sump outn 2f
C4 sumn outp 2f
C5 xcmp_o1 strb 1.8f
C6 xcmp_o2 strb 1.8F
C7 xcmp_o1 xcmp_o2 3.3f
C8 outp avss 10f
C9 outn avss 10f
C10 sump sumn 16f
.ends
