* a capacitor value that is not a number
.subckt stage sump sumn
C1 sump amp 5e-15
C2 sumn amp five
.ends
