Column settling: a dark row, a full-scale row held selected for 3 us, and a dark row, read in sequence

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/column_lumped.spice
.include fixtures/photodiode.spice
.include fixtures/row_driver.spice
.include fixtures/next_stage.spice
.include generated/column_lumped_dut.spice
.include generated/photodiodes_lumped.spice
.include generated/idle_rows_lumped.spice
.include common.spice

.param vdd=1.8
* Photodiodes integrate here, so gmin must not drain them.
.option gmin=1e-15
* Gear integration. The trapezoidal rule rings at IOUT for tens of nanoseconds after each
* rising RSTMODE at the slow corners, and the excursion would read the ringing.
.option method=gear
.option klu

* STROBE
* The gate's capacitance moves with process and temperature, so a fixed charge swings it by
* different amounts (9 nA for 800 ns gives 205 mV at ss_hot and 261 mV at ff_hot). The strobe
* therefore runs until row 1's gate has fallen strobe_drop below its level at 1650 ns. SEL's
* rising edge lifts the gate back by 10 to 12 mV at the read, which leaves 250 mV of swing.
* At 14 nA even ss_hot reaches that level 170 ns before the strobe window closes.
.param istrobe=14n
.param strobe_drop=0.261
vstrobe STROBE_ON 0 pwl(0 0 1700n 0 1701n 1 2500n 1 2501n 0)
bstrobe PD1 0 i={istrobe} * v(STROBE_ON) * min(max((v(PD1) - v(PD1_HELD) + {strobe_drop}) / 1m, 0), 1)

* gate level held from 1650 ns
ehold PD1_TRACK 0 PD1 0 1
shold PD1_TRACK PD1_HELD FREEZE 0 hold_switch
vfreeze FREEZE 0 pwl(0 1 1650n 1 1651n 0)
chold PD1_HELD 0 1p
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* CONTROLS
vcal cal_in 0 0
vd5 d5_in 0 0
vd4 d4_in 0 0
vd3 d3_in 0 0
vd2 d2_in 0 0
vd1 d1_in 0 0
vd0 d0_in 0 0

* ROW SEQUENCE
* Rows 0, 1 and 2 are reset in turn, row 1 is exposed, then all three are read with the frame's timing,
* except that row 1 stays selected for 3 us with no reset, so that the current it settles to is
* read at the end of that hold rather than inside the row's slot.
* Row 2 stays selected between the passes and to the end, because the logic always selects a row.
vsel0 sel_in0 0 pwl(0 0 103n 0 105n {vdd} 600n {vdd} 602n 0 2603n 0 2605n {vdd} 3100n {vdd} 3102n 0)
vsel1 sel_in1 0 pwl(0 0 603n 0 605n {vdd} 1100n {vdd} 1102n 0 3103n 0 3105n {vdd} 6100n {vdd} 6102n 0)
vsel2 sel_in2 0 pwl(0 0 1103n 0 1105n {vdd} 2600n {vdd} 2602n 0 6103n 0 6105n {vdd})
vrst0 rst_in0 0 pwl(0 0 250n 0 252n {vdd} 450n {vdd} 475n 0 2750n 0 2752n {vdd} 2950n {vdd} 2975n 0)
vrst1 rst_in1 0 pwl(0 0 750n 0 752n {vdd} 950n {vdd} 975n 0)
vrst2 rst_in2 0 pwl(0 0 1250n 0 1252n {vdd} 1450n {vdd} 1475n 0 6250n 0 6252n {vdd} 6450n {vdd} 6475n 0)
vrstmode rstmode_in 0 pwl(0 0 250n 0 252n {vdd} 500n {vdd} 502n 0 750n 0 752n {vdd} 1000n {vdd} 1002n 0 1250n 0 1252n {vdd} 1500n {vdd} 1502n 0 2750n 0 2752n {vdd} 3000n {vdd} 3002n 0 6250n 0 6252n {vdd} 6500n {vdd} 6502n 0)

* NEXT STAGE
vmeas IOUT_LOAD IOUT 0
xnext IOUT_LOAD VNEXT 0 next_stage

* CLAMP RETURN
* The clamp on S returns through its own pin, so that a row that pushes current is read.
vclamp CLAMP 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) v(SEL1) v(SEL2) v(PD1) v(PD1_HELD)
tran 1n 6650n
meas tran pd_reset find v(PD1) at=1650n
meas tran pd_read find v(PD1) at=3200n
let fs_swing_mv = (pd_reset - pd_read) * 1000
print fs_swing_mv
let iout = i(vmeas)
let sel1 = v(SEL1)
let sel2 = v(SEL2)
let gate = v(PD1)
let gate_dark = v(PD1_HELD)
wrdata settle.dat iout sel1 sel2 gate gate_dark
.endc
.end
