.subckt pixel COL SEL RST PD VSS
X0 d PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=2
.ends pixel
