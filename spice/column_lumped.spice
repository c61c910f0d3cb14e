* One column for the benches that read rows 0 to 3 only: the other 60 rows are one off-pixel load

.include readout.spice
.include pixel_column_lumped.spice

.subckt column_lumped VDD VSS IBIAS BYPASS IOUT CLAMP CK CAL RSTMODE D5 D4 D3 D2 D1 D0 DOUT
+ SEL0 SEL1 SEL2 SEL3 SEL_OTHERS RST0 RST1 RST2 RST3 RST_OTHERS PD0 PD1 PD2 PD3 PD_OTHERS

xreadout IBIAS BYPASS COL IOUT CLAMP CK CAL RSTMODE D5 D4 D3 D2 D1 D0 DOUT VDD VSS readout
xpixels COL VSS SEL0 SEL1 SEL2 SEL3 SEL_OTHERS RST0 RST1 RST2 RST3 RST_OTHERS PD0 PD1 PD2 PD3 PD_OTHERS
+ pixel_column_lumped

.ends column_lumped
