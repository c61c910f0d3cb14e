.subckt pixel COL SEL RST PD VSS
X2 VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=25
.ends pixel
