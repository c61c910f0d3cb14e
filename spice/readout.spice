* Column readout: bias, conveyor, subtractor, trim DAC and comparator

.include ../build/netlist/iref_mirror.spice
.include ../build/netlist/conveyor.spice
.include ../build/netlist/subtractor.spice
.include ../build/netlist/trim_dac.spice
.include ../build/netlist/comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt readout IBIAS COL IOUT CK CAL RSTMODE D5 D4 D3 D2 D1 D0 DOUT VDD VSS

* BIAS
xbias IBIAS VBP VBPC VBN VBNC VCM VREG VDD VSS iref_mirror

* SIGNAL PATH
xconveyor COL X RSTMODE RSTMODE_B VBN VBNC VREG VDD VSS conveyor
xsubtractor X S IOUT CIN CAL CAL_B RSTMODE RSTMODE_B VBP VBPC VBN VBNC VDD VSS subtractor
xdac S D5 D4 D3 D2 D1 D0 VBN VBNC VDD VSS trim_dac
xcomparator CIN CK CAL DOUT VCM VBN VBNC VDD VSS comparator

* MODE COMPLEMENTS
xinv_cal CAL VSS VSS VDD VDD CAL_B sky130_fd_sc_hd__inv_2
xinv_rstmode RSTMODE VSS VSS VDD VDD RSTMODE_B sky130_fd_sc_hd__inv_2

* WIRE ESTIMATES
* Routing inside the readout, 0.1 to 0.2 fF/um over the estimated lengths.
* They go when the readout is drawn and extracted.
cw_x X VSS 15f
cw_s S VSS 20f
cw_cin CIN VSS 10f
cw_vbn VBN VSS 30f
cw_vbnc VBNC VSS 30f
cw_vbp VBP VSS 20f
cw_vbpc VBPC VSS 20f
cw_vcm VCM VSS 20f
cw_vreg VREG VSS 15f

.ends readout
