v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 40 0 0 {name=p1 lab=S}
C {ipin.sym} 60 80 0 0 {name=p2 lab=D5}
C {ipin.sym} 60 120 0 0 {name=p3 lab=D4}
C {ipin.sym} 60 160 0 0 {name=p4 lab=D3}
C {ipin.sym} 60 200 0 0 {name=p5 lab=D2}
C {ipin.sym} 60 240 0 0 {name=p6 lab=D1}
C {ipin.sym} 60 280 0 0 {name=p7 lab=D0}
C {ipin.sym} 60 320 0 0 {name=p8 lab=VBN}
C {ipin.sym} 60 360 0 0 {name=p9 lab=VBNC}
C {ipin.sym} 60 380 0 0 {name=p12 lab=VBT}
C {iopin.sym} 60 400 0 0 {name=p10 lab=VDD}
C {iopin.sym} 60 440 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MREF L=2 W=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l12 lab=REFC}
C {lab_pin.sym} 280 300 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 320 330 0 1 {name=l14 lab=NRREF}
C {lab_pin.sym} 320 300 0 1 {name=l15 lab=VSS}
T {bias unit, 4 x 1 uA, degenerated as the sink line} 370 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 300 0 0 {name=MREFC L=1 W=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l16 lab=PG}
C {lab_pin.sym} 700 300 0 0 {name=l17 lab=VBNC}
C {lab_pin.sym} 740 330 0 1 {name=l18 lab=REFC}
C {lab_pin.sym} 740 300 0 1 {name=l19 lab=VSS}
T {unit cascode} 790 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 300 0 0 {name=MDIODE L=8.0 W=0.42 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 270 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1120 300 0 0 {name=l21 lab=PG}
C {lab_pin.sym} 1160 330 0 1 {name=l22 lab=PG}
C {lab_pin.sym} 1160 300 0 1 {name=l23 lab=VDD}
T {128 units, LSB = 4 uA/128} 1210 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 300 0 0 {name=MSINK L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l24 lab=SINKC}
C {lab_pin.sym} 1540 300 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 1580 330 0 1 {name=l26 lab=NRSINK}
C {lab_pin.sym} 1580 300 0 1 {name=l27 lab=VSS}
T {fixed -32 LSB, one unit, degenerated} 1630 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 300 0 0 {name=MSINKC L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l28 lab=S}
C {lab_pin.sym} 1960 300 0 0 {name=l29 lab=VBNC}
C {lab_pin.sym} 2000 330 0 1 {name=l30 lab=SINKC}
C {lab_pin.sym} 2000 300 0 1 {name=l31 lab=VSS}
T {unit cascode} 2050 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MSENSE L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l33 lab=PG}
C {lab_pin.sym} 320 530 0 1 {name=l34 lab=KICKB}
C {lab_pin.sym} 320 500 0 1 {name=l35 lab=VDD}
T {senses PG, about 1 uA at final} 370 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=MSENSEN L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l36 lab=KICKB}
C {lab_pin.sym} 700 500 0 0 {name=l37 lab=VBT}
C {lab_pin.sym} 740 530 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 740 500 0 1 {name=l39 lab=VSS}
T {weak sink, about 0.1 uA} 790 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 500 0 0 {name=MKICKP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 470 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1120 500 0 0 {name=l41 lab=KICKB}
C {lab_pin.sym} 1160 530 0 1 {name=l42 lab=KICK}
C {lab_pin.sym} 1160 500 0 1 {name=l43 lab=VDD}
T {inverter, minimum} 1210 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 500 0 0 {name=MKICKN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=l44 lab=KICK}
C {lab_pin.sym} 1540 500 0 0 {name=l45 lab=KICKB}
C {lab_pin.sym} 1580 530 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1580 500 0 1 {name=l47 lab=VSS}
T {inverter, minimum} 1630 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 500 0 0 {name=MKICK L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 1 {name=l48 lab=PG}
C {lab_pin.sym} 1960 500 0 0 {name=l49 lab=KICK}
C {lab_pin.sym} 2000 530 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2000 500 0 1 {name=l51 lab=VSS}
T {start-up pull-down, long L for low leakage} 2050 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MSRC0 L=8.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 280 700 0 0 {name=l53 lab=PG}
C {lab_pin.sym} 320 730 0 1 {name=l54 lab=N0}
C {lab_pin.sym} 320 700 0 1 {name=l55 lab=VDD}
T {1 LSB, one unit} 370 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=MOUT0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l56 lab=N0}
C {lab_pin.sym} 700 700 0 0 {name=l57 lab=DB0}
C {lab_pin.sym} 740 730 0 1 {name=l58 lab=S}
C {lab_pin.sym} 740 700 0 1 {name=l59 lab=VDD}
T {steering, minimum} 790 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 700 0 0 {name=MDUMP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 670 0 1 {name=l60 lab=N0}
C {lab_pin.sym} 1120 700 0 0 {name=l61 lab=D0}
C {lab_pin.sym} 1160 730 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1160 700 0 1 {name=l63 lab=VDD}
T {dump, minimum} 1210 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 700 0 0 {name=MINVP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 670 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1540 700 0 0 {name=l65 lab=D0}
C {lab_pin.sym} 1580 730 0 1 {name=l66 lab=DB0}
C {lab_pin.sym} 1580 700 0 1 {name=l67 lab=VDD}
T {bit inverter} 1630 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 700 0 0 {name=MINVN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 1 {name=l68 lab=DB0}
C {lab_pin.sym} 1960 700 0 0 {name=l69 lab=D0}
C {lab_pin.sym} 2000 730 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2000 700 0 1 {name=l71 lab=VSS}
T {bit inverter} 2050 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MSRC1 L=8.0 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 280 900 0 0 {name=l73 lab=PG}
C {lab_pin.sym} 320 930 0 1 {name=l74 lab=N1}
C {lab_pin.sym} 320 900 0 1 {name=l75 lab=VDD}
T {2 LSB, 2 units} 370 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=MOUT1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l76 lab=N1}
C {lab_pin.sym} 700 900 0 0 {name=l77 lab=DB1}
C {lab_pin.sym} 740 930 0 1 {name=l78 lab=S}
C {lab_pin.sym} 740 900 0 1 {name=l79 lab=VDD}
T {steering, minimum} 790 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 900 0 0 {name=MDUMP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 870 0 1 {name=l80 lab=N1}
C {lab_pin.sym} 1120 900 0 0 {name=l81 lab=D1}
C {lab_pin.sym} 1160 930 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1160 900 0 1 {name=l83 lab=VDD}
T {dump, minimum} 1210 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 900 0 0 {name=MINVP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1540 900 0 0 {name=l85 lab=D1}
C {lab_pin.sym} 1580 930 0 1 {name=l86 lab=DB1}
C {lab_pin.sym} 1580 900 0 1 {name=l87 lab=VDD}
T {bit inverter} 1630 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 900 0 0 {name=MINVN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l88 lab=DB1}
C {lab_pin.sym} 1960 900 0 0 {name=l89 lab=D1}
C {lab_pin.sym} 2000 930 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2000 900 0 1 {name=l91 lab=VSS}
T {bit inverter} 2050 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MSRC2 L=8.0 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 280 1100 0 0 {name=l93 lab=PG}
C {lab_pin.sym} 320 1130 0 1 {name=l94 lab=N2}
C {lab_pin.sym} 320 1100 0 1 {name=l95 lab=VDD}
T {4 LSB, 4 units} 370 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=MOUT2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l96 lab=N2}
C {lab_pin.sym} 700 1100 0 0 {name=l97 lab=DB2}
C {lab_pin.sym} 740 1130 0 1 {name=l98 lab=S}
C {lab_pin.sym} 740 1100 0 1 {name=l99 lab=VDD}
T {steering, minimum} 790 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1100 0 0 {name=MDUMP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1070 0 1 {name=l100 lab=N2}
C {lab_pin.sym} 1120 1100 0 0 {name=l101 lab=D2}
C {lab_pin.sym} 1160 1130 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1160 1100 0 1 {name=l103 lab=VDD}
T {dump, minimum} 1210 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1100 0 0 {name=MINVP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 1540 1100 0 0 {name=l105 lab=D2}
C {lab_pin.sym} 1580 1130 0 1 {name=l106 lab=DB2}
C {lab_pin.sym} 1580 1100 0 1 {name=l107 lab=VDD}
T {bit inverter} 1630 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1100 0 0 {name=MINVN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 1 {name=l108 lab=DB2}
C {lab_pin.sym} 1960 1100 0 0 {name=l109 lab=D2}
C {lab_pin.sym} 2000 1130 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2000 1100 0 1 {name=l111 lab=VSS}
T {bit inverter} 2050 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MSRC3 L=8.0 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 280 1300 0 0 {name=l113 lab=PG}
C {lab_pin.sym} 320 1330 0 1 {name=l114 lab=N3}
C {lab_pin.sym} 320 1300 0 1 {name=l115 lab=VDD}
T {8 LSB, 8 units} 370 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1300 0 0 {name=MOUT3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l116 lab=N3}
C {lab_pin.sym} 700 1300 0 0 {name=l117 lab=DB3}
C {lab_pin.sym} 740 1330 0 1 {name=l118 lab=S}
C {lab_pin.sym} 740 1300 0 1 {name=l119 lab=VDD}
T {steering, minimum} 790 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1300 0 0 {name=MDUMP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1270 0 1 {name=l120 lab=N3}
C {lab_pin.sym} 1120 1300 0 0 {name=l121 lab=D3}
C {lab_pin.sym} 1160 1330 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1160 1300 0 1 {name=l123 lab=VDD}
T {dump, minimum} 1210 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1300 0 0 {name=MINVP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1540 1300 0 0 {name=l125 lab=D3}
C {lab_pin.sym} 1580 1330 0 1 {name=l126 lab=DB3}
C {lab_pin.sym} 1580 1300 0 1 {name=l127 lab=VDD}
T {bit inverter} 1630 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1300 0 0 {name=MINVN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 1 {name=l128 lab=DB3}
C {lab_pin.sym} 1960 1300 0 0 {name=l129 lab=D3}
C {lab_pin.sym} 2000 1330 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 2000 1300 0 1 {name=l131 lab=VSS}
T {bit inverter} 2050 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MSRC4 L=8.0 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 280 1500 0 0 {name=l133 lab=PG}
C {lab_pin.sym} 320 1530 0 1 {name=l134 lab=N4}
C {lab_pin.sym} 320 1500 0 1 {name=l135 lab=VDD}
T {16 LSB, 16 units} 370 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=MOUT4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l136 lab=N4}
C {lab_pin.sym} 700 1500 0 0 {name=l137 lab=DB4}
C {lab_pin.sym} 740 1530 0 1 {name=l138 lab=S}
C {lab_pin.sym} 740 1500 0 1 {name=l139 lab=VDD}
T {steering, minimum} 790 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1500 0 0 {name=MDUMP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1470 0 1 {name=l140 lab=N4}
C {lab_pin.sym} 1120 1500 0 0 {name=l141 lab=D4}
C {lab_pin.sym} 1160 1530 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1160 1500 0 1 {name=l143 lab=VDD}
T {dump, minimum} 1210 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1500 0 0 {name=MINVP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 1540 1500 0 0 {name=l145 lab=D4}
C {lab_pin.sym} 1580 1530 0 1 {name=l146 lab=DB4}
C {lab_pin.sym} 1580 1500 0 1 {name=l147 lab=VDD}
T {bit inverter} 1630 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1500 0 0 {name=MINVN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l148 lab=DB4}
C {lab_pin.sym} 1960 1500 0 0 {name=l149 lab=D4}
C {lab_pin.sym} 2000 1530 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 2000 1500 0 1 {name=l151 lab=VSS}
T {bit inverter} 2050 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=MSRC5 L=8.0 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 280 1700 0 0 {name=l153 lab=PG}
C {lab_pin.sym} 320 1730 0 1 {name=l154 lab=N5}
C {lab_pin.sym} 320 1700 0 1 {name=l155 lab=VDD}
T {32 LSB, 32 units} 370 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1700 0 0 {name=MOUT5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=l156 lab=N5}
C {lab_pin.sym} 700 1700 0 0 {name=l157 lab=D5}
C {lab_pin.sym} 740 1730 0 1 {name=l158 lab=S}
C {lab_pin.sym} 740 1700 0 1 {name=l159 lab=VDD}
T {steering, minimum} 790 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1700 0 0 {name=MDUMP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1670 0 1 {name=l160 lab=N5}
C {lab_pin.sym} 1120 1700 0 0 {name=l161 lab=DB5}
C {lab_pin.sym} 1160 1730 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1160 1700 0 1 {name=l163 lab=VDD}
T {dump, minimum} 1210 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1700 0 0 {name=MINVP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1670 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 1540 1700 0 0 {name=l165 lab=D5}
C {lab_pin.sym} 1580 1730 0 1 {name=l166 lab=DB5}
C {lab_pin.sym} 1580 1700 0 1 {name=l167 lab=VDD}
T {bit inverter} 1630 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1700 0 0 {name=MINVN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1670 0 1 {name=l168 lab=DB5}
C {lab_pin.sym} 1960 1700 0 0 {name=l169 lab=D5}
C {lab_pin.sym} 2000 1730 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 2000 1700 0 1 {name=l171 lab=VSS}
T {bit inverter} 2050 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1930 0 0 {name=RREF L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1900 0 1 {name=l172 lab=NRREF}
C {lab_pin.sym} 300 1960 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 280 1930 0 0 {name=l174 lab=VSS}
T {62.5k, 0.25 V at 4 uA, as RNR} 370 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1930 0 0 {name=RSINK L=112 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1900 0 1 {name=l175 lab=NRSINK}
C {lab_pin.sym} 720 1960 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 700 1930 0 0 {name=l177 lab=VSS}
T {250k, 0.25 V at 1 uA} 790 1870 0 0 0.2 0.2 {}
