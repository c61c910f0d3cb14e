v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=BYPASS}
C {opin.sym} -600 -320 0 0 {name=p3 lab=VBP}
C {opin.sym} -600 -280 0 0 {name=p4 lab=VBPC}
C {opin.sym} -600 -240 0 0 {name=p5 lab=VBN}
C {opin.sym} -600 -200 0 0 {name=p6 lab=VBNC}
C {opin.sym} -600 -160 0 0 {name=p7 lab=VBT}
C {opin.sym} -600 -120 0 0 {name=p8 lab=VCM}
C {opin.sym} -600 -80 0 0 {name=p12 lab=VCG}
C {opin.sym} -600 -40 0 0 {name=p13 lab=VCLP}
C {opin.sym} -600 0 0 0 {name=p9 lab=VREG}
C {iopin.sym} -600 40 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 80 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPR L=1.5 W=2.25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=NR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {5 units of 0.5/1.5, as MPIN} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 0 {name=MPRC L=0.5 W=5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 30 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=VBPC_R}
C {lab_pin.sym} 470 -30 0 1 {name=l7 lab=NR}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=VDD}
T {cascode, 10 units for a low Vov} 520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=RPC L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 900 30 0 1 {name=l10 lab=VBPC_R}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=VSS}
T {0.25 V, MPR VDS margin} 970 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 0 0 0 {name=RIB L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -30 0 1 {name=l12 lab=VBPC_R}
C {lab_pin.sym} 1350 30 0 1 {name=l13 lab=IBIAS}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=VSS}
T {keeps pin off VBPC} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPN L=1.5 W=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=VCG}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=VDD}
T {8 units, uncascoded so that VCG clears it at ss_cold. Four times the old current charges the filter caps within the 3 us power-on reset} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 300 0 0 {name=RNC L=16.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 1 {name=l23 lab=VBNC_R}
C {lab_pin.sym} 900 330 0 1 {name=l24 lab=VBN_R}
C {lab_pin.sym} 880 300 0 0 {name=l25 lab=VSS}
T {0.14 V above VBN, cascode headroom at ss} 970 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 300 0 0 {name=MNRC L=1 W=24 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 270 0 1 {name=l26 lab=VBN_R}
C {lab_pin.sym} 1330 300 0 0 {name=l27 lab=VBNC_R}
C {lab_pin.sym} 1370 330 0 1 {name=l28 lab=NNR}
C {lab_pin.sym} 1370 300 0 1 {name=l29 lab=VSS}
T {unit cascode x24} 1420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNR L=2 W=24 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l30 lab=NNR}
C {lab_pin.sym} -20 600 0 0 {name=l31 lab=VBN_R}
C {lab_pin.sym} 20 630 0 1 {name=l32 lab=NSR}
C {lab_pin.sym} 20 600 0 1 {name=l33 lab=VSS}
T {sink reference, 24 units of 1/2 for a low Vdsat. A low impedance at VBN_R keeps the signal path's kick on VBNC and VCG off VBN} 70 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 600 0 0 {name=MPV L=1.5 W=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 630 0 1 {name=l34 lab=NPV}
C {lab_pin.sym} 430 600 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 470 570 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 470 600 0 1 {name=l37 lab=VDD}
T {2 units for VREG} 520 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MPVC L=0.5 W=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l38 lab=VREG_R}
C {lab_pin.sym} 880 600 0 0 {name=l39 lab=VBPC_R}
C {lab_pin.sym} 920 570 0 1 {name=l40 lab=NPV}
C {lab_pin.sym} 920 600 0 1 {name=l41 lab=VDD}
T {cascode, as MPRC} 970 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 600 0 0 {name=RREG L=237 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 570 0 1 {name=l42 lab=VREG_R}
C {lab_pin.sym} 1350 630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1330 600 0 0 {name=l44 lab=VSS}
T {VREG, 2 uA across 237 um of poly, 30 mV under 0.6 V for MC headroom} 1420 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 900 0 0 {name=RNR L=14 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 930 0 1 {name=l57 lab=NSR}
C {lab_pin.sym} 1350 870 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1330 900 0 0 {name=l59 lab=VSS}
T {0.15 V, degenerates every sink} 1420 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MPT L=1.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l60 lab=NPT}
C {lab_pin.sym} -20 1200 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 20 1170 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l63 lab=VDD}
T {1 unit feeds the tail line} 70 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 1200 0 0 {name=MPTC L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 1230 0 1 {name=l64 lab=VBT}
C {lab_pin.sym} 430 1200 0 0 {name=l65 lab=VBPC_R}
C {lab_pin.sym} 470 1170 0 1 {name=l66 lab=NPT}
C {lab_pin.sym} 470 1200 0 1 {name=l67 lab=VDD}
T {cascode} 520 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MNT L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l68 lab=VBT}
C {lab_pin.sym} 880 1200 0 0 {name=l69 lab=VBT}
C {lab_pin.sym} 920 1230 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l71 lab=VSS}
T {tail line, undegenerated} 970 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 1200 0 0 {name=RFN L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 1230 0 1 {name=l72 lab=VBN_R}
C {lab_pin.sym} 1350 1170 0 1 {name=l73 lab=VBN}
C {lab_pin.sym} 1330 1200 0 0 {name=l74 lab=VSS}
T {filter, 1.2 us with its cap} 1420 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CFN model=cap_mim_m3_1 W=16 L=16 MF=5 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l75 lab=VBN}
C {lab_pin.sym} 0 1530 0 1 {name=l76 lab=VSS}
T {filter cap, 5 units, 2.6 pF: holds VBN through a full-scale step at S} 70 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 1500 0 0 {name=RFC L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 1530 0 1 {name=l77 lab=VBNC_R}
C {lab_pin.sym} 450 1470 0 1 {name=l78 lab=VBNC}
C {lab_pin.sym} 430 1500 0 0 {name=l79 lab=VSS}
T {filter, 1.2 us with its cap} 520 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1500 0 0 {name=CFC model=cap_mim_m3_1 W=16 L=16 MF=5 spiceprefix=X}
C {lab_pin.sym} 900 1470 0 1 {name=l80 lab=VBNC}
C {lab_pin.sym} 900 1530 0 1 {name=l81 lab=VSS}
T {filter cap, 5 units, 2.6 pF: MSUBC's overlap couples S into this line} 970 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 1500 0 0 {name=RFP L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 1530 0 1 {name=l82 lab=VBPC_R}
C {lab_pin.sym} 1350 1470 0 1 {name=l83 lab=VBPC}
C {lab_pin.sym} 1330 1500 0 0 {name=l84 lab=VSS}
T {filter, 250 ns with its cap} 1420 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CFP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l85 lab=VBPC}
C {lab_pin.sym} 0 1830 0 1 {name=l86 lab=VSS}
T {filter cap, 0.5 pF} 70 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 1800 0 0 {name=RFV L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 1830 0 1 {name=l87 lab=VREG_R}
C {lab_pin.sym} 450 1770 0 1 {name=l88 lab=VREG}
C {lab_pin.sym} 430 1800 0 0 {name=l89 lab=VSS}
T {filter, 250 ns with its cap} 520 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1800 0 0 {name=CFV model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1770 0 1 {name=l90 lab=VREG}
C {lab_pin.sym} 900 1830 0 1 {name=l91 lab=VSS}
T {filter cap, 0.5 pF} 970 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1800 0 0 {name=MBYNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1770 0 1 {name=l92 lab=VBN_R}
C {lab_pin.sym} 1330 1800 0 0 {name=l93 lab=BYPASS}
C {lab_pin.sym} 1370 1830 0 1 {name=l94 lab=VBN}
C {lab_pin.sym} 1370 1800 0 1 {name=l95 lab=VSS}
T {filter bypass in reset, low-threshold so that it closes on VBN at ss_cold} 1420 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MBYNP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l96 lab=VBN_R}
C {lab_pin.sym} -20 2100 0 0 {name=l97 lab=BYPASS_B}
C {lab_pin.sym} 20 2070 0 1 {name=l98 lab=VBN}
C {lab_pin.sym} 20 2100 0 1 {name=l99 lab=VDD}
T {filter bypass in reset, low-threshold so that it closes on VBN at ss_cold} 70 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 2100 0 0 {name=MBYCN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 2070 0 1 {name=l100 lab=VBNC_R}
C {lab_pin.sym} 430 2100 0 0 {name=l101 lab=BYPASS}
C {lab_pin.sym} 470 2130 0 1 {name=l102 lab=VBNC}
C {lab_pin.sym} 470 2100 0 1 {name=l103 lab=VSS}
T {filter bypass in reset, low-threshold so that it closes on VBN at ss_cold} 520 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2100 0 0 {name=MBYCP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2130 0 1 {name=l104 lab=VBNC_R}
C {lab_pin.sym} 880 2100 0 0 {name=l105 lab=BYPASS_B}
C {lab_pin.sym} 920 2070 0 1 {name=l106 lab=VBNC}
C {lab_pin.sym} 920 2100 0 1 {name=l107 lab=VDD}
T {filter bypass in reset, low-threshold so that it closes on VBN at ss_cold} 970 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 2100 0 0 {name=MBYPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 2070 0 1 {name=l108 lab=VBPC_R}
C {lab_pin.sym} 1330 2100 0 0 {name=l109 lab=BYPASS}
C {lab_pin.sym} 1370 2130 0 1 {name=l110 lab=VBPC}
C {lab_pin.sym} 1370 2100 0 1 {name=l111 lab=VSS}
T {filter bypass in reset, low-threshold so that it closes on VBN at ss_cold} 1420 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MBYPP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l112 lab=VBPC_R}
C {lab_pin.sym} -20 2400 0 0 {name=l113 lab=BYPASS_B}
C {lab_pin.sym} 20 2370 0 1 {name=l114 lab=VBPC}
C {lab_pin.sym} 20 2400 0 1 {name=l115 lab=VDD}
T {filter bypass in reset, low-threshold so that it closes on VBN at ss_cold} 70 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 2400 0 0 {name=MBYVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 2370 0 1 {name=l116 lab=VREG_R}
C {lab_pin.sym} 430 2400 0 0 {name=l117 lab=BYPASS}
C {lab_pin.sym} 470 2430 0 1 {name=l118 lab=VREG}
C {lab_pin.sym} 470 2400 0 1 {name=l119 lab=VSS}
T {filter bypass in reset, low-threshold so that it closes on VBN at ss_cold} 520 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2400 0 0 {name=MBYVP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2430 0 1 {name=l120 lab=VREG_R}
C {lab_pin.sym} 880 2400 0 0 {name=l121 lab=BYPASS_B}
C {lab_pin.sym} 920 2370 0 1 {name=l122 lab=VREG}
C {lab_pin.sym} 920 2400 0 1 {name=l123 lab=VDD}
T {filter bypass in reset, low-threshold so that it closes on VBN at ss_cold} 970 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 2400 0 0 {name=MINVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 2370 0 1 {name=l124 lab=BYPASS_B}
C {lab_pin.sym} 1330 2400 0 0 {name=l125 lab=BYPASS}
C {lab_pin.sym} 1370 2430 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 1370 2400 0 1 {name=l127 lab=VSS}
T {bypass complement} 1420 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MINVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l128 lab=BYPASS_B}
C {lab_pin.sym} -20 2700 0 0 {name=l129 lab=BYPASS}
C {lab_pin.sym} 20 2670 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 20 2700 0 1 {name=l131 lab=VDD}
T {bypass complement} 70 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3300 0 0 {name=RCG L=11.25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3300 0 0 {name=CCG model=cap_mim_m3_1 W=16 L=16 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 3270 0 1 {name=l900 lab=VCG}
C {lab_pin.sym} 900 3330 0 1 {name=l901 lab=VSS}
T {2 units, 1 pF: takes MCG's gate charge, which would otherwise pull VBNC_R and VBN_R} 970 3240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3330 0 1 {name=l132 lab=VBNC_R}
C {lab_pin.sym} 0 3270 0 1 {name=l133 lab=VCG}
C {lab_pin.sym} -20 3300 0 0 {name=l134 lab=VSS}
T {VCG one cascode Vdsat and margin above VBNC} 70 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=MCMR L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} -20 3900 0 0 {name=l136 lab=VCG}
C {lab_pin.sym} 20 3930 0 1 {name=l137 lab=VCM}
C {lab_pin.sym} 20 3900 0 1 {name=l138 lab=VSS}
T {replica of MCG, 32/24 of it at about 70 nA: VCM is S at a dark read of about 50 nA} 70 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4500 0 0 {name=MCLR L=2 W=9.24 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 4530 0 1 {name=l139 lab=VCLP}
C {lab_pin.sym} -20 4500 0 0 {name=l140 lab=VCLP}
C {lab_pin.sym} 20 4470 0 1 {name=l141 lab=VCM}
C {lab_pin.sym} 20 4500 0 1 {name=l142 lab=VCM}
T {clamp replica, 22 units of MCL, own well on VCM: about 3 nA at S = VCM} 70 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 7500 0 0 {name=CVM model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 7470 0 1 {name=l159 lab=VCM}
C {lab_pin.sym} 0 7530 0 1 {name=l160 lab=VSS}
T {holds VCM through the comparator resets} 70 7440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 8100 0 0 {name=MPVS L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 8130 0 1 {name=l161 lab=VNV}
C {lab_pin.sym} -20 8100 0 0 {name=l162 lab=VBP}
C {lab_pin.sym} 20 8070 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 20 8100 0 1 {name=l164 lab=VDD}
T {replica current, about 70 nA: 1/70 of MPR} 70 8040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 8700 0 0 {name=MNVD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 8670 0 1 {name=l165 lab=VNV}
C {lab_pin.sym} -20 8700 0 0 {name=l166 lab=VNV}
C {lab_pin.sym} 20 8730 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 20 8700 0 1 {name=l168 lab=VSS}
T {weak inversion, so that MNV needs little headroom} 70 8640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 9300 0 0 {name=MNV L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 9270 0 1 {name=l169 lab=VCLP}
C {lab_pin.sym} -20 9300 0 0 {name=l170 lab=VNV}
C {lab_pin.sym} 20 9330 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 9300 0 1 {name=l172 lab=VSS}
T {replica sink, as MNVD} 70 9240 0 0 0.2 0.2 {}
