Dim row after dark rows that push current into the next stage (review case C3)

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

* STROBE
* Row 2 is discharged by about 15 mV between its reset and its read: a 0.5 uA dim row at tt.
.param istrobe=0.55n
istrobe PD2 0 pwl(0 0 1700n 0 1701n {istrobe} 2500n {istrobe} 2501n 0)

* NEGATIVE OFFSET
* A trim left at the dark_offset row's limit on the negative side leaves the dark rows at -100 nA,
* which the clamp on S takes. A first run finds the DAC step and the code that trims the dark row,
* a second reads the dark and dim rows at that code, and a third moves the code up by the steps
* that take the dark row to -100 nA.

* CONTROLS
* The first run steps the code from 0 to -32 after row 0's sample at 2705 ns.
vcal cal_in 0 0
vd5 d5_in 0 dc 0 pwl(0 0 2720n 0 2722n {vdd})
vd4 d4_in 0 0
vd3 d3_in 0 0
vd2 d2_in 0 0
vd1 d1_in 0 0
vd0 d0_in 0 0

* ROW SEQUENCE
* Reset pass over rows 0, 1 and 2, then four dark reads (rows 0, 1, 0, 1), the dim row 2 and a
* last dark row 0, each read then reset with the frame's timing.
vsel0 sel_in0 0 pwl(0 0
+ 103n 0 105n {vdd} 600n {vdd} 602n 0
+ 1603n 0 1605n {vdd} 2100n {vdd} 2102n 0
+ 2603n 0 2605n {vdd} 3100n {vdd} 3102n 0
+ 4103n 0 4105n {vdd} 4600n {vdd} 4602n 0)
vsel1 sel_in1 0 pwl(0 0
+ 603n 0 605n {vdd} 1100n {vdd} 1102n 0
+ 2103n 0 2105n {vdd} 2600n {vdd} 2602n 0
+ 3103n 0 3105n {vdd} 3600n {vdd} 3602n 0)
vsel2 sel_in2 0 pwl(0 0
+ 1103n 0 1105n {vdd} 1600n {vdd} 1602n 0
+ 3603n 0 3605n {vdd} 4100n {vdd} 4102n 0)
vrst0 rst_in0 0 pwl(0 0
+ 250n 0 252n {vdd} 450n {vdd} 475n 0
+ 1750n 0 1752n {vdd} 1950n {vdd} 1975n 0
+ 2750n 0 2752n {vdd} 2950n {vdd} 2975n 0
+ 4250n 0 4252n {vdd} 4450n {vdd} 4475n 0)
vrst1 rst_in1 0 pwl(0 0
+ 750n 0 752n {vdd} 950n {vdd} 975n 0
+ 2250n 0 2252n {vdd} 2450n {vdd} 2475n 0
+ 3250n 0 3252n {vdd} 3450n {vdd} 3475n 0)
vrst2 rst_in2 0 pwl(0 0
+ 1250n 0 1252n {vdd} 1450n {vdd} 1475n 0
+ 3750n 0 3752n {vdd} 3950n {vdd} 3975n 0)
vrstmode rstmode_in 0 pwl(0 0
+ 250n 0 252n {vdd} 500n {vdd} 502n 0
+ 750n 0 752n {vdd} 1000n {vdd} 1002n 0
+ 1250n 0 1252n {vdd} 1500n {vdd} 1502n 0
+ 1750n 0 1752n {vdd} 2000n {vdd} 2002n 0
+ 2250n 0 2252n {vdd} 2500n {vdd} 2502n 0
+ 2750n 0 2752n {vdd} 3000n {vdd} 3002n 0
+ 3250n 0 3252n {vdd} 3500n {vdd} 3502n 0
+ 3750n 0 3752n {vdd} 4000n {vdd} 4002n 0
+ 4250n 0 4252n {vdd} 4500n {vdd} 4502n 0)

* NEXT STAGE
* The real diode load, so that IOUT is free to rise. Iout is the diode's own current, without the
* displacement current of the wire estimate beside it, and the signed output is that current less
* the clamp's.
xnext IOUT VNEXT 0 next_stage

* CLAMP RETURN
* The clamp on S returns through its own pin, so that a row that pushes current is read.
vclamp CLAMP 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xnext.xdiode.msky130_fd_pr__pfet_01v8[id] i(vclamp) v(IOUT) v(xcol.xreadout.S) v(SEL0) v(SEL2) v(PD2) v(VDD)
* First run: row 1 read at code 0 and at -32, at its samples 100 ns after its selects at
* 2105 ns and 3105 ns, give the DAC step; row 0 read at code 0 gives the code that trims it.
tran 1n 3300n
let signed = @m.xnext.xdiode.msky130_fd_pr__pfet_01v8[id] - i(vclamp)
meas tran dark_code0 find signed at=2705n
meas tran row1_code0 find signed at=2205n
meas tran row1_code_low find signed at=3205n
let step_na = (row1_code0 - row1_code_low) / 32 * 1e9
let trim = floor(-dark_code0 * 1e9 / step_na + 0.5)
let trim = trim - (trim - 31) * (trim gt 31) - (trim + 32) * (trim lt -32)
let bits = trim + 64 * (trim lt 0)
let supply = v(VDD)[10]
let level5 = supply * (floor(bits / 32) % 2)
let level4 = supply * (floor(bits / 16) % 2)
let level3 = supply * (floor(bits / 8) % 2)
let level2 = supply * (floor(bits / 4) % 2)
let level1 = supply * (floor(bits / 2) % 2)
let level0 = supply * (bits % 2)
let dark_code0_na = dark_code0 * 1e9
print dark_code0_na step_na trim
alter @vd5[pwl] = [ 0 $&level5 1n $&level5 ]
alter vd4 dc = $&level4
alter vd3 dc = $&level3
alter vd2 dc = $&level2
alter vd1 dc = $&level1
alter vd0 dc = $&level0
* Second run, at the trimmed code: the dark read of row 0 at its sample, 100 ns after its select
* at 2605 ns, and the dim row's read at its sample, 100 ns after its select at 3605 ns.
tran 1n 3750n
let signed = @m.xnext.xdiode.msky130_fd_pr__pfet_01v8[id] - i(vclamp)
meas tran dark_trimmed find signed at=2705n
meas tran dim_alone find signed at=3705n
meas tran s_dark find v(xcol.xreadout.S) at=2705n
let dark_trimmed_na = dark_trimmed * 1e9
let dim_alone_na = dim_alone * 1e9
print dark_trimmed_na dim_alone_na
let pushed = tran1.trim + ceil((dark_trimmed_na + 100) / abs(tran1.step_na))
let pushed = pushed - (pushed - 31) * (pushed gt 31)
let bits = pushed + 64 * (pushed lt 0)
let supply = v(VDD)[10]
let level5 = supply * (floor(bits / 32) % 2)
let level4 = supply * (floor(bits / 16) % 2)
let level3 = supply * (floor(bits / 8) % 2)
let level2 = supply * (floor(bits / 4) % 2)
let level1 = supply * (floor(bits / 2) % 2)
let level0 = supply * (bits % 2)
print pushed
alter @vd5[pwl] = [ 0 $&level5 1n $&level5 ]
alter vd4 dc = $&level4
alter vd3 dc = $&level3
alter vd2 dc = $&level2
alter vd1 dc = $&level1
alter vd0 dc = $&level0
* Third run: the same sequence with the dark rows at -100 nA or beyond, taken by the clamp.
tran 1n 4650n
meas tran pd_reset find v(PD2) at=1650n
meas tran pd_read find v(PD2) at=3600n
let swing_mv = (pd_reset - pd_read) * 1000
print swing_mv
let signed = @m.xnext.xdiode.msky130_fd_pr__pfet_01v8[id] - i(vclamp)
meas tran dark_pushed find signed at=2705n
meas tran s_pushed max v(xcol.xreadout.S) from=2000n to=3600n
meas tran iout_v_max max v(IOUT) from=2000n to=3600n
let dark_pushed_na = dark_pushed * 1e9
let s_rise_mv = (s_pushed - tran2.s_dark) * 1000
print dark_pushed_na s_rise_mv
let iout = @m.xnext.xdiode.msky130_fd_pr__pfet_01v8[id]
let vio = v(IOUT)
let sel0 = v(SEL0)
let sel2 = v(SEL2)
wrdata settle.dat iout sel0 sel2 vio
.endc
.end
