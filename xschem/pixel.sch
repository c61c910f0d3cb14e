v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=COL}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=SEL}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=RST}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=PD}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=lmsd lab=COL}
C {lab_pin.sym} -20 -100 0 0 {name=lmsg lab=SEL}
C {lab_pin.sym} 20 -70 0 1 {name=lmss lab=D}
C {lab_pin.sym} 20 -100 0 1 {name=lmsb lab=VSS}
T {minimum, least COL load} 90 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MT L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=lmtd lab=D}
C {lab_pin.sym} -20 100 0 0 {name=lmtg lab=PD}
C {lab_pin.sym} 20 130 0 1 {name=lmts lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=lmtb lab=VSS}
T {Vov 0.35 V at 6 uA} 90 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MR L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=lmrd lab=COL}
C {lab_pin.sym} 380 -100 0 0 {name=lmrg lab=RST}
C {lab_pin.sym} 420 -70 0 1 {name=lmrs lab=PD}
C {lab_pin.sym} 420 -100 0 1 {name=lmrb lab=VSS}
T {passes 0.9 V at ss_cold, injects less than 0.5} 490 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} 400 100 0 0 {name=D1 model=diode_pw2nd_05v5 area=25 perim=20 spiceprefix=X}
C {lab_pin.sym} 400 70 0 1 {name=ld1c lab=PD}
C {lab_pin.sym} 400 130 0 1 {name=ld1a lab=VSS}
T {5 x 5 um, area in um2} 490 80 0 0 0.25 0.25 {}
