* known imbalances, in farads as Magic writes them
.subckt stage sump sumn outp outn amp strb avss
C1 sump amp 4e-15
C2 sumn amp 4.15e-15
C3 sump outn 2e-15
C4 sumn outp 1e-15
C5 xcmp_o1 strb 1.85e-15
C6 xcmp_o2 strb 1.8e-15
C7 xcmp_o1 avss 6.34e-15
C8 xcmp_o2 avss
+ 6.37e-15
C9 xcmp_o1 xcmp_o2 3.3e-15
C10 outp avss 10e-15
C11 outn avss 10.1e-15
.ends
