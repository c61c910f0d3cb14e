.subckt pixel COL SEL RST PD VSS
X0 d PD VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42
+ as=0.1218 ps=1.42 w=0.42 l=1
.ends pixel
