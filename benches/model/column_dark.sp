Model parameters: the column's reset level, read level, offset before trim and DAC step

.include ../../spice/column_lumped.spice
.include ../fixtures/next_stage.spice
.include ../fixtures/photodiode.spice
.include ../fixtures/row_driver.spice
.include ../generated/column_lumped_dut.spice
.include ../generated/photodiodes_lumped.spice
.include ../generated/idle_rows_lumped.spice
.include ../common.spice

* Photodiodes integrate here, so gmin must not drain them.
.option gmin=1e-15
.option klu

* CONTROLS
* Code -32, then a bright row at -32, 0 and +31, as in the trim bench.
vcal cal_in 0 0
vd5 d5_in 0 pwl(0 {vdd} 1200n {vdd} 1202n 0)
vd4 d4_in 0 pwl(0 0 1600n 0 1602n {vdd})
vd3 d3_in 0 pwl(0 0 1600n 0 1602n {vdd})
vd2 d2_in 0 pwl(0 0 1600n 0 1602n {vdd})
vd1 d1_in 0 pwl(0 0 1600n 0 1602n {vdd})
vd0 d0_in 0 pwl(0 0 1600n 0 1602n {vdd})
* the trim bench's strobe, for the same reason
istrobe PD0 0 pwl(0 0 960n 0 961n 80n 1000n 80n 1001n 0)

* ROW SEQUENCE
vsel0 sel_in0 0 pwl(0 0 103n 0 105n {vdd} 2100n {vdd} 2102n 0)
vrst0 rst_in0 0 pwl(0 0 250n 0 252n {vdd} 450n {vdd} 475n 0)
vrstmode rstmode_in 0 pwl(0 0 250n 0 252n {vdd} 500n {vdd} 502n 0)
vsel1 sel_in1 0 0
vsel2 sel_in2 0 0
vrst1 rst_in1 0 0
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
save i(vmeas) i(vclamp) v(PD0) v(xcol.COL)
tran 1n 2100n
let iout = i(vmeas)
meas tran pd_reset find v(PD0) at=445n
meas tran pd_held find v(PD0) at=950n
meas tran col_read find v(xcol.COL) at=950n
meas tran iout_dark_low find iout at=950n
meas tran iout_low find iout at=1190n
meas tran iout_bright find iout at=1590n
meas tran iout_high find iout at=2090n
let offset_na = (iout_dark_low - iout_low + iout_bright) * 1e9
let lsb_na = (iout_low - iout_high) / 63 * 1e9
print pd_reset pd_held col_read offset_na lsb_na
.endc
.end
