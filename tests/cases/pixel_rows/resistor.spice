.subckt pixel COL SEL RST PD VSS
R1 COL VSS 1k
.ends pixel
