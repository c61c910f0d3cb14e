Dark signal: a dark row read one frame after its reset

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
.option klu

* CONTROLS
* Code -32 leaves both reads of row 0 positive whatever the offset, since a row that pushes current
* reaches the next stage as nothing. The dark signal is the difference of the two reads.
vcal cal_in 0 0
vd5 d5_in 0 {vdd}
vd4 d4_in 0 0
vd3 d3_in 0 0
vd2 d2_in 0 0
vd1 d1_in 0 0
vd0 d0_in 0 0

* ROW SEQUENCE
* Slots of the frame's timing: row 0 twice (its first reset starts from power-up), row 1, then
* row 0 read right after its reset and reset again. Rows 1 and 0 are read again 32 us later.
* Both reads of row 0 follow a slot of row 1, so they start from the same column state.
vsel0 sel_in0 0 pwl(0 0
+ 103n 0 105n {vdd} 600n {vdd} 602n 0
+ 603n 0 605n {vdd} 1100n {vdd} 1102n 0
+ 1603n 0 1605n {vdd} 2100n {vdd} 2102n 0
+ 33603n 0 33605n {vdd})
vrst0 rst_in0 0 pwl(0 0
+ 250n 0 252n {vdd} 450n {vdd} 475n 0
+ 750n 0 752n {vdd} 950n {vdd} 975n 0
+ 1750n 0 1752n {vdd} 1950n {vdd} 1975n 0)
vsel1 sel_in1 0 pwl(0 0
+ 1103n 0 1105n {vdd} 1600n {vdd} 1602n 0
+ 33103n 0 33105n {vdd} 33600n {vdd} 33602n 0)
vrst1 rst_in1 0 pwl(0 0
+ 1250n 0 1252n {vdd} 1450n {vdd} 1475n 0
+ 33250n 0 33252n {vdd} 33450n {vdd} 33475n 0)
vrstmode rstmode_in 0 pwl(0 0
+ 250n 0 252n {vdd} 500n {vdd} 502n 0
+ 750n 0 752n {vdd} 1000n {vdd} 1002n 0
+ 1250n 0 1252n {vdd} 1500n {vdd} 1502n 0
+ 1750n 0 1752n {vdd} 2000n {vdd} 2002n 0
+ 33250n 0 33252n {vdd} 33500n {vdd} 33502n 0)
vsel2 sel_in2 0 0
vrst2 rst_in2 0 0

* NEXT STAGE
* Iout is the current that the column takes from the diode. A row that pushes current reaches it
* as nothing, so every read here is kept positive.
vmeas IOUT_LOAD IOUT 0
xnext IOUT_LOAD VNEXT 0 next_stage

* CLAMP RETURN
* The clamp on S returns through its own pin, so that a row that pushes current is read.
vclamp CLAMP 0 0

.control
set num_threads=1
save i(vmeas) i(vclamp) v(PD0)
* Steps of up to 10 ns, since the column idles for most of the run.
tran 1n 33750n 0 10n
let iout = i(vmeas)
meas tran iout_after_reset find iout at=1700n
meas tran iout_after_frame find iout at=33700n
meas tran pd_after_reset find v(PD0) at=2200n
meas tran pd_before_read find v(PD0) at=33550n
let dark_after_reset_na = iout_after_reset * 1e9
let dark_after_frame_na = iout_after_frame * 1e9
let dark_signal_na = dark_after_frame_na - dark_after_reset_na
let pd_droop_mv = (pd_after_reset - pd_before_read) * 1000
print dark_signal_na pd_droop_mv dark_after_reset_na dark_after_frame_na
.endc
.end
