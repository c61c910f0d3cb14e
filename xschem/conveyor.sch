v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=COL}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=X}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=RSTMODE}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=RSTMODE_B}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=VBN}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=VBT}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=VREG}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MC L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=COL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {wide, low VGS and Vdsat} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 0 {name=MRS L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=RSTMODE_B}
C {lab_pin.sym} 470 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=VDD}
T {A to VDD in reset} 520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 0 0 0 {name=MK L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 1 {name=l13 lab=COL}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1370 30 0 1 {name=l15 lab=NK}
C {lab_pin.sym} 1370 0 0 1 {name=l16 lab=VSS}
T {I_col, 1 uA, uncascoded, 0.15 V on RK} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 270 0 1 {name=l21 lab=PB}
C {lab_pin.sym} 430 300 0 0 {name=l22 lab=VBT}
C {lab_pin.sym} 470 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 470 300 0 1 {name=l24 lab=VSS}
T {1 uA for PMOS bias, tail line} 520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=MPB L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l25 lab=PB}
C {lab_pin.sym} 880 300 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 920 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 300 0 1 {name=l28 lab=VDD}
T {PMOS bias diode} 970 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 300 0 0 {name=MSC L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 330 0 1 {name=l29 lab=LC}
C {lab_pin.sym} 1330 300 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 1370 270 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1370 300 0 1 {name=l32 lab=VDD}
T {1 uA follower bias} 1420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MSR L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=LR}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
T {1 uA follower bias} 70 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 600 0 0 {name=MFC L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 430 600 0 0 {name=l38 lab=COL}
C {lab_pin.sym} 470 570 0 1 {name=l39 lab=LC}
C {lab_pin.sym} 470 600 0 1 {name=l40 lab=VDD}
T {shifts COL up} 520 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MFR L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l42 lab=VREG}
C {lab_pin.sym} 920 570 0 1 {name=l43 lab=LR}
C {lab_pin.sym} 920 600 0 1 {name=l44 lab=VDD}
T {shifts VREG up} 970 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 600 0 0 {name=MIC L=2 W=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 570 0 1 {name=l45 lab=A}
C {lab_pin.sym} 1330 600 0 0 {name=l46 lab=LC}
C {lab_pin.sym} 1370 630 0 1 {name=l47 lab=T}
C {lab_pin.sym} 1370 600 0 1 {name=l48 lab=VSS}
T {two 0.5 um fingers, interleaved with MIR} 1420 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MIR L=2 W=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=D1}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=LR}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=T}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=VSS}
T {two 0.5 um fingers, interleaved with MIC} 70 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 900 0 0 {name=MT L=4 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 870 0 1 {name=l53 lab=T}
C {lab_pin.sym} 430 900 0 0 {name=l54 lab=VBT}
C {lab_pin.sym} 470 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 470 900 0 1 {name=l56 lab=VSS}
T {tail, 2 units, tail line} 520 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 900 0 0 {name=MLR L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l57 lab=D1}
C {lab_pin.sym} 880 900 0 0 {name=l58 lab=D1}
C {lab_pin.sym} 920 870 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 920 900 0 1 {name=l60 lab=VDD}
T {load diode} 970 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 900 0 0 {name=MLC L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 930 0 1 {name=l61 lab=A}
C {lab_pin.sym} 1330 900 0 0 {name=l62 lab=D1}
C {lab_pin.sym} 1370 870 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1370 900 0 1 {name=l64 lab=VDD}
T {load mirror} 1420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CA model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l65 lab=A}
C {lab_pin.sym} 0 1230 0 1 {name=l66 lab=VSS}
T {dominant pole at A, 65 deg at a bright read at ff_hot} 70 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 1200 0 0 {name=RK L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 1230 0 1 {name=l67 lab=NK}
C {lab_pin.sym} 450 1170 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 430 1200 0 0 {name=l69 lab=VSS}
T {as RNR for 1 uA} 520 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MBY L=0.35 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1230 0 1 {name=l70 lab=COL}
C {lab_pin.sym} 880 1200 0 0 {name=l71 lab=RSTMODE_B}
C {lab_pin.sym} 920 1170 0 1 {name=l72 lab=X}
C {lab_pin.sym} 920 1200 0 1 {name=l73 lab=VDD}
T {reset bypass, carries I_src at ss_cold} 970 1140 0 0 0.2 0.2 {}
