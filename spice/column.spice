* One column: 64 pixels and their readout

.include readout.spice
.include pixel_column.spice

.subckt column VDD VSS IBIAS BYPASS IOUT CLAMP CK CAL RSTMODE D5 D4 D3 D2 D1 D0 DOUT
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47
+ SEL48 SEL49 SEL50 SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ RST16 RST17 RST18 RST19 RST20 RST21 RST22 RST23 RST24 RST25 RST26 RST27 RST28 RST29 RST30 RST31
+ RST32 RST33 RST34 RST35 RST36 RST37 RST38 RST39 RST40 RST41 RST42 RST43 RST44 RST45 RST46 RST47
+ RST48 RST49 RST50 RST51 RST52 RST53 RST54 RST55 RST56 RST57 RST58 RST59 RST60 RST61 RST62 RST63
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ PD16 PD17 PD18 PD19 PD20 PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30 PD31
+ PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40 PD41 PD42 PD43 PD44 PD45 PD46 PD47
+ PD48 PD49 PD50 PD51 PD52 PD53 PD54 PD55 PD56 PD57 PD58 PD59 PD60 PD61 PD62 PD63

xreadout IBIAS BYPASS COL IOUT CLAMP CK CAL RSTMODE D5 D4 D3 D2 D1 D0 DOUT VDD VSS readout
xpixels COL VSS
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31
+ SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47
+ SEL48 SEL49 SEL50 SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ RST16 RST17 RST18 RST19 RST20 RST21 RST22 RST23 RST24 RST25 RST26 RST27 RST28 RST29 RST30 RST31
+ RST32 RST33 RST34 RST35 RST36 RST37 RST38 RST39 RST40 RST41 RST42 RST43 RST44 RST45 RST46 RST47
+ RST48 RST49 RST50 RST51 RST52 RST53 RST54 RST55 RST56 RST57 RST58 RST59 RST60 RST61 RST62 RST63
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ PD16 PD17 PD18 PD19 PD20 PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30 PD31
+ PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40 PD41 PD42 PD43 PD44 PD45 PD46 PD47
+ PD48 PD49 PD50 PD51 PD52 PD53 PD54 PD55 PD56 PD57 PD58 PD59 PD60 PD61 PD62 PD63
+ pixel_column

.ends column
