v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=X}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=S}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=IOUT}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=CIN}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=CAL}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=CAL_B}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=TO_VBP}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=TO_VBP_B}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=TO_X}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=TO_X_B}
C {ipin.sym} -600 0 0 0 {name=p11 lab=TO_J}
C {ipin.sym} -600 40 0 0 {name=p12 lab=TO_J_B}
C {ipin.sym} -600 80 0 0 {name=p13 lab=VBP}
C {ipin.sym} -600 120 0 0 {name=p14 lab=VBPC}
C {ipin.sym} -600 160 0 0 {name=p15 lab=VBN}
C {ipin.sym} -600 200 0 0 {name=p16 lab=VBNC}
C {ipin.sym} -600 240 0 0 {name=p19 lab=VCG}
C {ipin.sym} -600 280 0 0 {name=p20 lab=VCLP}
C {iopin.sym} -600 320 0 0 {name=p21 lab=CLAMP}
C {iopin.sym} -600 360 0 0 {name=p17 lab=VDD}
C {iopin.sym} -600 400 0 0 {name=p18 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPIN L=1.5 W=3.5 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=NI}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP_IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {7 units of 0.5/1.5, Vov about 0.3 V at 7 uA for low gm at a bright read} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 0 {name=MPINC L=0.5 W=7 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 470 -30 0 1 {name=l7 lab=NI}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=VDD}
T {cascode, 14 units for margin at a reset} 520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPOUT L=1.5 W=3.5 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l9 lab=NO}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=GP_OUT}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=VDD}
T {matches MPIN} 970 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 0 0 0 {name=MPOUTC L=0.5 W=7 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 30 0 1 {name=l13 lab=S}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 1370 -30 0 1 {name=l15 lab=NO}
C {lab_pin.sym} 1370 0 0 1 {name=l16 lab=VDD}
T {matches MPINC} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MGBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=GP_IN}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=TO_VBP}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {GP_IN to VBP, reset} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 300 0 0 {name=MGBP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 330 0 1 {name=l21 lab=GP_IN}
C {lab_pin.sym} 430 300 0 0 {name=l22 lab=TO_VBP_B}
C {lab_pin.sym} 470 270 0 1 {name=l23 lab=VBP}
C {lab_pin.sym} 470 300 0 1 {name=l24 lab=VDD}
T {GP_IN to VBP, reset} 520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MGXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l25 lab=GP_IN}
C {lab_pin.sym} 880 300 0 0 {name=l26 lab=TO_X}
C {lab_pin.sym} 920 330 0 1 {name=l27 lab=X}
C {lab_pin.sym} 920 300 0 1 {name=l28 lab=VSS}
T {GP_IN to X, read} 970 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 300 0 0 {name=MGXP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 330 0 1 {name=l29 lab=GP_IN}
C {lab_pin.sym} 1330 300 0 0 {name=l30 lab=TO_X_B}
C {lab_pin.sym} 1370 270 0 1 {name=l31 lab=X}
C {lab_pin.sym} 1370 300 0 1 {name=l32 lab=VDD}
T {GP_IN to X, read} 1420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MSUBC L=1 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=S}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=NS}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VSS}
T {cascode, as MNRC} 70 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 600 0 0 {name=MSUB L=2 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 570 0 1 {name=l37 lab=NS}
C {lab_pin.sym} 430 600 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 470 630 0 1 {name=l39 lab=NRS}
C {lab_pin.sym} 470 600 0 1 {name=l40 lab=VSS}
T {I_sub, 20 units of 1/2: low Vdsat, so S has room under MCG at full scale} 520 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=MCINN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l57 lab=S}
C {lab_pin.sym} 880 900 0 0 {name=l58 lab=CAL}
C {lab_pin.sym} 920 930 0 1 {name=l59 lab=CIN}
C {lab_pin.sym} 920 900 0 1 {name=l60 lab=VSS}
T {S to CIN, calibration} 970 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 900 0 0 {name=MCINP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 930 0 1 {name=l61 lab=S}
C {lab_pin.sym} 1330 900 0 0 {name=l62 lab=CAL_B}
C {lab_pin.sym} 1370 870 0 1 {name=l63 lab=CIN}
C {lab_pin.sym} 1370 900 0 1 {name=l64 lab=VDD}
T {S to CIN, calibration} 1420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=RSUB L=17.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1230 0 1 {name=l77 lab=NRS}
C {lab_pin.sym} 0 1170 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l79 lab=VSS}
T {0.15 V at 7 uA, as RNR scaled 20/6 and 5% longer to centre the offset over the corners} 70 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 1200 0 0 {name=MGJN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 1170 0 1 {name=l80 lab=GP_IN}
C {lab_pin.sym} 430 1200 0 0 {name=l81 lab=TO_J}
C {lab_pin.sym} 470 1230 0 1 {name=l82 lab=GP_OUT}
C {lab_pin.sym} 470 1200 0 1 {name=l83 lab=VSS}
T {joins MPOUT, read} 520 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MGJP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l84 lab=GP_OUT}
C {lab_pin.sym} 880 1200 0 0 {name=l85 lab=TO_J_B}
C {lab_pin.sym} 920 1170 0 1 {name=l86 lab=GP_IN}
C {lab_pin.sym} 920 1200 0 1 {name=l87 lab=VDD}
T {joins MPOUT, read} 970 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MCG L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l88 lab=IOUT}
C {lab_pin.sym} -20 1800 0 0 {name=l89 lab=CG}
C {lab_pin.sym} 20 1830 0 1 {name=l90 lab=S}
C {lab_pin.sym} 20 1800 0 1 {name=l91 lab=VSS}
T {common gate, takes the next stage swing; 24/0.5 keeps the VGS step from dark to full scale small} 70 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MCGN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l92 lab=CG}
C {lab_pin.sym} -20 2400 0 0 {name=l93 lab=CAL_B}
C {lab_pin.sym} 20 2430 0 1 {name=l94 lab=VCG}
C {lab_pin.sym} 20 2400 0 1 {name=l95 lab=VSS}
T {CG to VCG, read} 70 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MCGP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l96 lab=CG}
C {lab_pin.sym} -20 3000 0 0 {name=l97 lab=CAL}
C {lab_pin.sym} 20 2970 0 1 {name=l98 lab=VCG}
C {lab_pin.sym} 20 3000 0 1 {name=l99 lab=VDD}
T {CG to VCG, read} 70 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=MCGOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l100 lab=CG}
C {lab_pin.sym} -20 3600 0 0 {name=l101 lab=CAL}
C {lab_pin.sym} 20 3630 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l103 lab=VSS}
T {MCG off in calibration, so the next stage adds nothing to CIN} 70 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4200 0 0 {name=MCL L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4230 0 1 {name=l104 lab=CLAMP}
C {lab_pin.sym} -20 4200 0 0 {name=l105 lab=VCLP}
C {lab_pin.sym} 20 4170 0 1 {name=l106 lab=S}
C {lab_pin.sym} 20 4200 0 1 {name=l107 lab=S}
T {clamp, one unit of MCLR, own well on S: takes a row that pushes current, a few nA at a positive dark read} 70 4140 0 0 0.2 0.2 {}
