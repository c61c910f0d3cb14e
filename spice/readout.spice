* Column readout: bias, conveyor, subtractor, trim DAC and comparator

.include ../build/netlist/iref_mirror.spice
.include ../build/netlist/conveyor.spice
.include ../build/netlist/subtractor.spice
.include ../build/netlist/trim_dac.spice
.include ../build/netlist/comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt readout IBIAS BYPASS COL IOUT CLAMP CK CAL RSTMODE D5 D4 D3 D2 D1 D0 DOUT VDD VSS

* BIAS
xbias IBIAS BYPASS VBP VBPC VBN VBNC VBT VCM VCG VCLP VREG VDD VSS iref_mirror

* SIGNAL PATH
xconveyor COL X MODE_LATE MODE_LATE_B VBN VBT VREG VDD VSS conveyor
xsubtractor X S IOUT CIN CAL CAL_B TO_VBP TO_VBP_B TO_X TO_X_B TO_J TO_J_B VBP VBPC VBN VBNC VCG VCLP CLAMP VDD VSS
+ subtractor
xdac S D5 D4 D3 D2 D1 D0 VBN VBNC VBT VDD VSS trim_dac
* The comparator's tail and half-LSB sink take the undegenerated line.
xcomparator CIN CK CAL DOUT VCM VBT VBNC VDD VSS comparator

* MODE SWITCH TIMING
* The gate line leaves X as soon as RSTMODE rises and leaves VBP as soon as it falls. The other
* side closes, and the conveyor changes mode, one gate delay later, so the line never joins X
* and VBP.
xdelay RSTMODE VSS VSS VDD VDD MODE_LATE sky130_fd_sc_hd__dlygate4sd3_1
xinv_late MODE_LATE VSS VSS VDD VDD MODE_LATE_B sky130_fd_sc_hd__inv_1
xand_vbp RSTMODE MODE_LATE VSS VSS VDD VDD TO_VBP sky130_fd_sc_hd__and2_1
xinv_vbp TO_VBP VSS VSS VDD VDD TO_VBP_B sky130_fd_sc_hd__inv_1
xnor_x RSTMODE MODE_LATE VSS VSS VDD VDD TO_X sky130_fd_sc_hd__nor2_1
xinv_x TO_X VSS VSS VDD VDD TO_X_B sky130_fd_sc_hd__inv_1

* MIRROR JOIN
* MP_out's gate leaves the line with RSTMODE and holds the last read through the reset. It rejoins
* about 20 ns after X, once the conveyor has lifted X back to the diode level, so the next stage
* never sees the gate line pulled down by X.
* During calibration the join stays closed. No read precedes the start-up reset, so a held gate
* would leave MSUB to pull S to ground, and MSUB's gate charge in triode would drag VBN 45 mV low.
xr_join MODE_LATE JOIN_RC VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1 m=1
xc_join JOIN_RC VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xbuf_join JOIN_RC VSS VSS VDD VDD MODE_JOIN sky130_fd_sc_hd__buf_1
xjoin_cal RSTMODE MODE_JOIN CAL VSS VSS VDD VDD TO_J sky130_fd_sc_hd__o21bai_1
xinv_j TO_J VSS VSS VDD VDD TO_J_B sky130_fd_sc_hd__inv_1

* CAL COMPLEMENT
xinv_cal CAL VSS VSS VDD VDD CAL_B sky130_fd_sc_hd__inv_2

* WIRE ESTIMATES
* Routing between the readout's cells, 0.1 to 0.2 fF/um over the estimated lengths. The drawn
* cells bring their own wiring in extraction, but the routing between them is not drawn.
cw_x X VSS 15f
cw_s S VSS 20f
cw_cin CIN VSS 10f
cw_vbn VBN VSS 30f
cw_vbnc VBNC VSS 30f
cw_vbt VBT VSS 20f
cw_vbp VBP VSS 20f
cw_vbpc VBPC VSS 20f
cw_vcm VCM VSS 20f
cw_vreg VREG VSS 15f
cw_vcg VCG VSS 20f
cw_vclp VCLP VSS 20f

.ends readout
