v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -600 -360 0 0 {name=p2 lab=VBP}
C {opin.sym} -600 -320 0 0 {name=p3 lab=VBPC}
C {opin.sym} -600 -280 0 0 {name=p4 lab=VBN}
C {opin.sym} -600 -240 0 0 {name=p5 lab=VBNC}
C {opin.sym} -600 -200 0 0 {name=p6 lab=VCM}
C {opin.sym} -600 -160 0 0 {name=p7 lab=VREG}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPR L=1.5 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=NR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {5 units, 1 uA each} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 0 {name=MPRC L=0.5 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 470 -30 0 1 {name=l7 lab=NR}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=VDD}
T {cascode, low Vov} 520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=RPC L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 900 30 0 1 {name=l10 lab=VBPC}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=VSS}
T {0.2 V, MPR VDS margin} 970 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 0 0 0 {name=RIB L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -30 0 1 {name=l12 lab=VBPC}
C {lab_pin.sym} 1350 30 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=VSS}
T {keeps pin off VBPC} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPN L=1.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=NPN}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=VDD}
T {2 units feed VBN} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 300 0 0 {name=MPNC L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l19 lab=VBNC}
C {lab_pin.sym} 430 300 0 0 {name=l20 lab=VBPC}
C {lab_pin.sym} 470 270 0 1 {name=l21 lab=NPN}
C {lab_pin.sym} 470 300 0 1 {name=l22 lab=VDD}
T {cascode, as MPRC} 520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 300 0 0 {name=RNC L=125 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 1 {name=l23 lab=VBNC}
C {lab_pin.sym} 900 330 0 1 {name=l24 lab=VBN}
C {lab_pin.sym} 880 300 0 0 {name=l25 lab=VSS}
T {0.25 V, unit VDS} 970 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 300 0 0 {name=MNRC L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 270 0 1 {name=l26 lab=VBN}
C {lab_pin.sym} 1330 300 0 0 {name=l27 lab=VBNC}
C {lab_pin.sym} 1370 330 0 1 {name=l28 lab=NNR}
C {lab_pin.sym} 1370 300 0 1 {name=l29 lab=VSS}
T {unit cascode x2} 1420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNR L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l30 lab=NNR}
C {lab_pin.sym} -20 600 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l33 lab=VSS}
T {unit x2 at 2 uA} 70 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 600 0 0 {name=MPV L=1.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 630 0 1 {name=l34 lab=NPV}
C {lab_pin.sym} 430 600 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 470 570 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 470 600 0 1 {name=l37 lab=VDD}
T {2 units for VREG} 520 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MPVC L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l38 lab=VREG}
C {lab_pin.sym} 880 600 0 0 {name=l39 lab=VBPC}
C {lab_pin.sym} 920 570 0 1 {name=l40 lab=NPV}
C {lab_pin.sym} 920 600 0 1 {name=l41 lab=VDD}
T {cascode, as MPRC} 970 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 600 0 0 {name=RREG L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 570 0 1 {name=l42 lab=VREG}
C {lab_pin.sym} 1350 630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1330 600 0 0 {name=l44 lab=VSS}
T {2 uA x 250k = 0.5 V} 1420 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPCM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l45 lab=VCM}
C {lab_pin.sym} -20 900 0 0 {name=l46 lab=VCM}
C {lab_pin.sym} 20 870 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l48 lab=VDD}
T {as next stage input} 70 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 900 0 0 {name=MNCMC L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 870 0 1 {name=l49 lab=VCM}
C {lab_pin.sym} 430 900 0 0 {name=l50 lab=VBNC}
C {lab_pin.sym} 470 930 0 1 {name=l51 lab=NCM}
C {lab_pin.sym} 470 900 0 1 {name=l52 lab=VSS}
T {unit cascode x2} 520 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MNCM L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l53 lab=NCM}
C {lab_pin.sym} 880 900 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 920 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 920 900 0 1 {name=l56 lab=VSS}
T {2 units, 2 uA} 970 840 0 0 0.2 0.2 {}
