.subckt pixel COL SEL PD VSS
Cw3 COL VSS 1.5e-15
.ends pixel
