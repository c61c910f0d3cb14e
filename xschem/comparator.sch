v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 40 0 0 {name=p1 lab=CIN}
C {ipin.sym} 60 80 0 0 {name=p2 lab=CK}
C {ipin.sym} 60 120 0 0 {name=p3 lab=EN}
C {opin.sym} 60 160 0 0 {name=p4 lab=DOUT}
C {ipin.sym} 60 200 0 0 {name=p5 lab=VCM}
C {ipin.sym} 60 240 0 0 {name=p6 lab=VBN}
C {ipin.sym} 60 280 0 0 {name=p7 lab=VBNC}
C {iopin.sym} 60 320 0 0 {name=p8 lab=VDD}
C {iopin.sym} 60 360 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MINP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l10 lab=PN}
C {lab_pin.sym} 280 300 0 0 {name=l11 lab=CIN}
C {lab_pin.sym} 320 330 0 1 {name=l12 lab=TAIL}
C {lab_pin.sym} 320 300 0 1 {name=l13 lab=VSS}
T {offset, 4 um2; lvt headroom} 370 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 300 0 0 {name=MINN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l14 lab=PP}
C {lab_pin.sym} 700 300 0 0 {name=l15 lab=VCM}
C {lab_pin.sym} 740 330 0 1 {name=l16 lab=TAIL}
C {lab_pin.sym} 740 300 0 1 {name=l17 lab=VSS}
T {matched to MINP} 790 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 300 0 0 {name=RLN L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 270 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1140 330 0 1 {name=l19 lab=PN}
C {lab_pin.sym} 1120 300 0 0 {name=l20 lab=VSS}
T {load 300k, gain ~6} 1180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 300 0 0 {name=RLP L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1560 330 0 1 {name=l22 lab=PP}
C {lab_pin.sym} 1540 300 0 0 {name=l23 lab=VSS}
T {matched to RLN} 1600 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 300 0 0 {name=MTAILEN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l24 lab=TAIL}
C {lab_pin.sym} 1960 300 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 2000 330 0 1 {name=l26 lab=TAILS}
C {lab_pin.sym} 2000 300 0 1 {name=l27 lab=VSS}
T {enable switch} 2050 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MTAIL L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l28 lab=TAILS}
C {lab_pin.sym} 2380 300 0 0 {name=l29 lab=VBN}
C {lab_pin.sym} 2420 330 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l31 lab=VSS}
T {2 uA, no cascode: headroom} 2470 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MHREF L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l32 lab=HREFC}
C {lab_pin.sym} 280 500 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 320 530 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l35 lab=VSS}
T {bias unit, 1 uA} 370 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=MHREFC L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l36 lab=HG}
C {lab_pin.sym} 700 500 0 0 {name=l37 lab=VBNC}
C {lab_pin.sym} 740 530 0 1 {name=l38 lab=HREFC}
C {lab_pin.sym} 740 500 0 1 {name=l39 lab=VSS}
T {unit cascode} 790 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 500 0 0 {name=MHDIODE L=4 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 470 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1120 500 0 0 {name=l41 lab=HG}
C {lab_pin.sym} 1160 530 0 1 {name=l42 lab=HG}
C {lab_pin.sym} 1160 500 0 1 {name=l43 lab=VDD}
T {16 units, 62.5 nA each} 1210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 500 0 0 {name=MHOUT L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1540 500 0 0 {name=l45 lab=HG}
C {lab_pin.sym} 1580 530 0 1 {name=l46 lab=HN}
C {lab_pin.sym} 1580 500 0 1 {name=l47 lab=VDD}
T {one unit, 62.5 nA} 1630 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 500 0 0 {name=MHNDIODE L=4 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 1 {name=l48 lab=HN}
C {lab_pin.sym} 1960 500 0 0 {name=l49 lab=HN}
C {lab_pin.sym} 2000 530 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2000 500 0 1 {name=l51 lab=VSS}
T {4 units} 2050 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MHSINK L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l52 lab=CIN}
C {lab_pin.sym} 2380 500 0 0 {name=l53 lab=HN}
C {lab_pin.sym} 2420 530 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2420 500 0 1 {name=l55 lab=VSS}
T {one unit, 15.6 nA} 2470 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=MRSTN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l56 lab=CIN}
C {lab_pin.sym} 280 700 0 0 {name=l57 lab=RSTC}
C {lab_pin.sym} 320 730 0 1 {name=l58 lab=VCM}
C {lab_pin.sym} 320 700 0 1 {name=l59 lab=VSS}
T {lvt: on at ss_cold} 370 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 700 0 0 {name=MRSTP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l60 lab=VCM}
C {lab_pin.sym} 700 700 0 0 {name=l61 lab=RSTCB}
C {lab_pin.sym} 740 730 0 1 {name=l62 lab=CIN}
C {lab_pin.sym} 740 700 0 1 {name=l63 lab=VDD}
T {lvt, minimum L} 790 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MLTAIL L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l64 lab=LT}
C {lab_pin.sym} 280 900 0 0 {name=l65 lab=LCK}
C {lab_pin.sym} 320 930 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 320 900 0 1 {name=l67 lab=VSS}
T {weak tail, less kickback} 370 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=MLINP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l68 lab=YN}
C {lab_pin.sym} 700 900 0 0 {name=l69 lab=PP}
C {lab_pin.sym} 740 930 0 1 {name=l70 lab=LT}
C {lab_pin.sym} 740 900 0 1 {name=l71 lab=VSS}
T {offset / preamp gain} 790 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 900 0 0 {name=MLINN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 870 0 1 {name=l72 lab=YP}
C {lab_pin.sym} 1120 900 0 0 {name=l73 lab=PN}
C {lab_pin.sym} 1160 930 0 1 {name=l74 lab=LT}
C {lab_pin.sym} 1160 900 0 1 {name=l75 lab=VSS}
T {matched to MLINP} 1210 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=MLNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l76 lab=XN}
C {lab_pin.sym} 1540 900 0 0 {name=l77 lab=XP}
C {lab_pin.sym} 1580 930 0 1 {name=l78 lab=YN}
C {lab_pin.sym} 1580 900 0 1 {name=l79 lab=VSS}
T {regeneration} 1630 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 900 0 0 {name=MLNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l80 lab=XP}
C {lab_pin.sym} 1960 900 0 0 {name=l81 lab=XN}
C {lab_pin.sym} 2000 930 0 1 {name=l82 lab=YP}
C {lab_pin.sym} 2000 900 0 1 {name=l83 lab=VSS}
T {regeneration} 2050 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MLPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 2380 900 0 0 {name=l85 lab=XP}
C {lab_pin.sym} 2420 930 0 1 {name=l86 lab=XN}
C {lab_pin.sym} 2420 900 0 1 {name=l87 lab=VDD}
T {regeneration} 2470 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MLPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l89 lab=XN}
C {lab_pin.sym} 320 1130 0 1 {name=l90 lab=XP}
C {lab_pin.sym} 320 1100 0 1 {name=l91 lab=VDD}
T {regeneration} 370 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=MPREXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 700 1100 0 0 {name=l93 lab=LCK}
C {lab_pin.sym} 740 1130 0 1 {name=l94 lab=XN}
C {lab_pin.sym} 740 1100 0 1 {name=l95 lab=VDD}
T {precharge} 790 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1100 0 0 {name=MPREXP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1070 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1120 1100 0 0 {name=l97 lab=LCK}
C {lab_pin.sym} 1160 1130 0 1 {name=l98 lab=XP}
C {lab_pin.sym} 1160 1100 0 1 {name=l99 lab=VDD}
T {precharge} 1210 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1100 0 0 {name=MPREYN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 1540 1100 0 0 {name=l101 lab=LCK}
C {lab_pin.sym} 1580 1130 0 1 {name=l102 lab=YN}
C {lab_pin.sym} 1580 1100 0 1 {name=l103 lab=VDD}
T {precharge} 1630 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1100 0 0 {name=MPREYP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 1960 1100 0 0 {name=l105 lab=LCK}
C {lab_pin.sym} 2000 1130 0 1 {name=l106 lab=YP}
C {lab_pin.sym} 2000 1100 0 1 {name=l107 lab=VDD}
T {precharge} 2050 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPENB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 280 1300 0 0 {name=l109 lab=EN}
C {lab_pin.sym} 320 1330 0 1 {name=l110 lab=ENB}
C {lab_pin.sym} 320 1300 0 1 {name=l111 lab=VDD}
T {logic, 2:1} 370 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=MNENB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l112 lab=ENB}
C {lab_pin.sym} 700 1300 0 0 {name=l113 lab=EN}
C {lab_pin.sym} 740 1330 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 740 1300 0 1 {name=l115 lab=VSS}
T {logic, 2:1} 790 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1300 0 0 {name=MPLCK0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1270 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 1120 1300 0 0 {name=l117 lab=CK}
C {lab_pin.sym} 1160 1330 0 1 {name=l118 lab=LCK_0}
C {lab_pin.sym} 1160 1300 0 1 {name=l119 lab=VDD}
T {stack, widened} 1210 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=MPLCK1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l120 lab=LCK_0}
C {lab_pin.sym} 1540 1300 0 0 {name=l121 lab=ENB}
C {lab_pin.sym} 1580 1330 0 1 {name=l122 lab=LCK}
C {lab_pin.sym} 1580 1300 0 1 {name=l123 lab=VDD}
T {stack, widened} 1630 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1300 0 0 {name=MNLCK0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 1 {name=l124 lab=LCK}
C {lab_pin.sym} 1960 1300 0 0 {name=l125 lab=CK}
C {lab_pin.sym} 2000 1330 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 2000 1300 0 1 {name=l127 lab=VSS}
T {logic, minimum} 2050 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MNLCK1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l128 lab=LCK}
C {lab_pin.sym} 2380 1300 0 0 {name=l129 lab=ENB}
C {lab_pin.sym} 2420 1330 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 2420 1300 0 1 {name=l131 lab=VSS}
T {logic, minimum} 2470 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MPVAL0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 280 1500 0 0 {name=l133 lab=XP}
C {lab_pin.sym} 320 1530 0 1 {name=l134 lab=VALID}
C {lab_pin.sym} 320 1500 0 1 {name=l135 lab=VDD}
T {logic, 2:1} 370 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=MPVAL1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 700 1500 0 0 {name=l137 lab=XN}
C {lab_pin.sym} 740 1530 0 1 {name=l138 lab=VALID}
C {lab_pin.sym} 740 1500 0 1 {name=l139 lab=VDD}
T {logic, 2:1} 790 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1500 0 0 {name=MNVAL0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1470 0 1 {name=l140 lab=VALID}
C {lab_pin.sym} 1120 1500 0 0 {name=l141 lab=XP}
C {lab_pin.sym} 1160 1530 0 1 {name=l142 lab=VAL_0}
C {lab_pin.sym} 1160 1500 0 1 {name=l143 lab=VSS}
T {stack, widened} 1210 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1500 0 0 {name=MNVAL1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l144 lab=VAL_0}
C {lab_pin.sym} 1540 1500 0 0 {name=l145 lab=XN}
C {lab_pin.sym} 1580 1530 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1580 1500 0 1 {name=l147 lab=VSS}
T {stack, widened} 1630 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1500 0 0 {name=MPRA0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1960 1500 0 0 {name=l149 lab=LCK}
C {lab_pin.sym} 2000 1530 0 1 {name=l150 lab=RA}
C {lab_pin.sym} 2000 1500 0 1 {name=l151 lab=VDD}
T {logic, 2:1} 2050 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MPRA1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 2380 1500 0 0 {name=l153 lab=VALID}
C {lab_pin.sym} 2420 1530 0 1 {name=l154 lab=RA}
C {lab_pin.sym} 2420 1500 0 1 {name=l155 lab=VDD}
T {logic, 2:1} 2470 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=MNRA0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l156 lab=RA}
C {lab_pin.sym} 280 1700 0 0 {name=l157 lab=LCK}
C {lab_pin.sym} 320 1730 0 1 {name=l158 lab=RA_0}
C {lab_pin.sym} 320 1700 0 1 {name=l159 lab=VSS}
T {stack, widened} 370 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=MNRA1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=l160 lab=RA_0}
C {lab_pin.sym} 700 1700 0 0 {name=l161 lab=VALID}
C {lab_pin.sym} 740 1730 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 740 1700 0 1 {name=l163 lab=VSS}
T {stack, widened} 790 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1900 0 0 {name=MPRC0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 280 1900 0 0 {name=l165 lab=RA}
C {lab_pin.sym} 320 1930 0 1 {name=l166 lab=RSTC}
C {lab_pin.sym} 320 1900 0 1 {name=l167 lab=VDD}
T {logic, 2:1} 370 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1900 0 0 {name=MPRC1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1870 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 700 1900 0 0 {name=l169 lab=EN}
C {lab_pin.sym} 740 1930 0 1 {name=l170 lab=RSTC}
C {lab_pin.sym} 740 1900 0 1 {name=l171 lab=VDD}
T {logic, 2:1} 790 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1900 0 0 {name=MNRC0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1870 0 1 {name=l172 lab=RSTC}
C {lab_pin.sym} 1120 1900 0 0 {name=l173 lab=RA}
C {lab_pin.sym} 1160 1930 0 1 {name=l174 lab=RC_0}
C {lab_pin.sym} 1160 1900 0 1 {name=l175 lab=VSS}
T {stack, widened} 1210 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1900 0 0 {name=MNRC1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1870 0 1 {name=l176 lab=RC_0}
C {lab_pin.sym} 1540 1900 0 0 {name=l177 lab=EN}
C {lab_pin.sym} 1580 1930 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1580 1900 0 1 {name=l179 lab=VSS}
T {stack, widened} 1630 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1900 0 0 {name=MPRCB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1870 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 1960 1900 0 0 {name=l181 lab=RSTC}
C {lab_pin.sym} 2000 1930 0 1 {name=l182 lab=RSTCB}
C {lab_pin.sym} 2000 1900 0 1 {name=l183 lab=VDD}
T {logic, 2:1} 2050 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1900 0 0 {name=MNRCB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 1 {name=l184 lab=RSTCB}
C {lab_pin.sym} 2380 1900 0 0 {name=l185 lab=RSTC}
C {lab_pin.sym} 2420 1930 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2420 1900 0 1 {name=l187 lab=VSS}
T {logic, 2:1} 2470 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2100 0 0 {name=MPXPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 280 2100 0 0 {name=l189 lab=XP}
C {lab_pin.sym} 320 2130 0 1 {name=l190 lab=XPI}
C {lab_pin.sym} 320 2100 0 1 {name=l191 lab=VDD}
T {logic, 2:1} 370 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2100 0 0 {name=MNXPI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2070 0 1 {name=l192 lab=XPI}
C {lab_pin.sym} 700 2100 0 0 {name=l193 lab=XP}
C {lab_pin.sym} 740 2130 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 740 2100 0 1 {name=l195 lab=VSS}
T {logic, 2:1} 790 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2100 0 0 {name=MPXNI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2070 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 1120 2100 0 0 {name=l197 lab=XN}
C {lab_pin.sym} 1160 2130 0 1 {name=l198 lab=XNI}
C {lab_pin.sym} 1160 2100 0 1 {name=l199 lab=VDD}
T {logic, 2:1} 1210 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2100 0 0 {name=MNXNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2070 0 1 {name=l200 lab=XNI}
C {lab_pin.sym} 1540 2100 0 0 {name=l201 lab=XN}
C {lab_pin.sym} 1580 2130 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 1580 2100 0 1 {name=l203 lab=VSS}
T {logic, 2:1} 1630 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2300 0 0 {name=MPQ0 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2270 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 280 2300 0 0 {name=l205 lab=XPI}
C {lab_pin.sym} 320 2330 0 1 {name=l206 lab=Q_0}
C {lab_pin.sym} 320 2300 0 1 {name=l207 lab=VDD}
T {stack, widened} 370 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2300 0 0 {name=MPQ1 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2270 0 1 {name=l208 lab=Q_0}
C {lab_pin.sym} 700 2300 0 0 {name=l209 lab=QB}
C {lab_pin.sym} 740 2330 0 1 {name=l210 lab=Q_1}
C {lab_pin.sym} 740 2300 0 1 {name=l211 lab=VDD}
T {stack, widened} 790 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2300 0 0 {name=MPQ2 L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2270 0 1 {name=l212 lab=Q_1}
C {lab_pin.sym} 1120 2300 0 0 {name=l213 lab=ENB}
C {lab_pin.sym} 1160 2330 0 1 {name=l214 lab=Q}
C {lab_pin.sym} 1160 2300 0 1 {name=l215 lab=VDD}
T {stack, widened} 1210 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2300 0 0 {name=MNQ0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2270 0 1 {name=l216 lab=Q}
C {lab_pin.sym} 1540 2300 0 0 {name=l217 lab=XPI}
C {lab_pin.sym} 1580 2330 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1580 2300 0 1 {name=l219 lab=VSS}
T {logic, minimum} 1630 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2300 0 0 {name=MNQ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 2270 0 1 {name=l220 lab=Q}
C {lab_pin.sym} 1960 2300 0 0 {name=l221 lab=QB}
C {lab_pin.sym} 2000 2330 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 2000 2300 0 1 {name=l223 lab=VSS}
T {logic, minimum} 2050 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2300 0 0 {name=MNQ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2270 0 1 {name=l224 lab=Q}
C {lab_pin.sym} 2380 2300 0 0 {name=l225 lab=ENB}
C {lab_pin.sym} 2420 2330 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 2420 2300 0 1 {name=l227 lab=VSS}
T {logic, minimum} 2470 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2500 0 0 {name=MPQB0 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2470 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} 280 2500 0 0 {name=l229 lab=XNI}
C {lab_pin.sym} 320 2530 0 1 {name=l230 lab=QB_0}
C {lab_pin.sym} 320 2500 0 1 {name=l231 lab=VDD}
T {stack, widened} 370 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2500 0 0 {name=MPQB1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2470 0 1 {name=l232 lab=QB_0}
C {lab_pin.sym} 700 2500 0 0 {name=l233 lab=Q}
C {lab_pin.sym} 740 2530 0 1 {name=l234 lab=QB}
C {lab_pin.sym} 740 2500 0 1 {name=l235 lab=VDD}
T {stack, widened} 790 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2500 0 0 {name=MNQB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2470 0 1 {name=l236 lab=QB}
C {lab_pin.sym} 1120 2500 0 0 {name=l237 lab=XNI}
C {lab_pin.sym} 1160 2530 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 1160 2500 0 1 {name=l239 lab=VSS}
T {logic, minimum} 1210 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2500 0 0 {name=MNQB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2470 0 1 {name=l240 lab=QB}
C {lab_pin.sym} 1540 2500 0 0 {name=l241 lab=Q}
C {lab_pin.sym} 1580 2530 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 1580 2500 0 1 {name=l243 lab=VSS}
T {logic, minimum} 1630 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2700 0 0 {name=MPO1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2670 0 1 {name=l244 lab=VDD}
C {lab_pin.sym} 280 2700 0 0 {name=l245 lab=Q}
C {lab_pin.sym} 320 2730 0 1 {name=l246 lab=QI}
C {lab_pin.sym} 320 2700 0 1 {name=l247 lab=VDD}
T {logic, 2:1} 370 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2700 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2670 0 1 {name=l248 lab=QI}
C {lab_pin.sym} 700 2700 0 0 {name=l249 lab=Q}
C {lab_pin.sym} 740 2730 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 740 2700 0 1 {name=l251 lab=VSS}
T {logic, 2:1} 790 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2700 0 0 {name=MPO2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2670 0 1 {name=l252 lab=VDD}
C {lab_pin.sym} 1120 2700 0 0 {name=l253 lab=QI}
C {lab_pin.sym} 1160 2730 0 1 {name=l254 lab=DOUT}
C {lab_pin.sym} 1160 2700 0 1 {name=l255 lab=VDD}
T {logic, 2:1} 1210 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2700 0 0 {name=MNO2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2670 0 1 {name=l256 lab=DOUT}
C {lab_pin.sym} 1540 2700 0 0 {name=l257 lab=QI}
C {lab_pin.sym} 1580 2730 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 1580 2700 0 1 {name=l259 lab=VSS}
T {logic, 2:1} 1630 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 500 0 0 {name=MHSRC L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 470 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 2800 500 0 0 {name=l201 lab=HG}
C {lab_pin.sym} 2840 530 0 1 {name=l202 lab=CIN}
C {lab_pin.sym} 2840 500 0 1 {name=l203 lab=VDD}
T {one unit into CIN, centres the threshold} 2890 450 0 0 0.2 0.2 {}
