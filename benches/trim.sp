Trim range: a dark row read at DAC code -32, then a bright row at codes -32, 0 and +31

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
vcal cal_in 0 0
* Code -32 (100000) until 1.2 us, 0 until 1.6 us, then +31 (011111).
vd5 d5_in 0 pwl(0 {vdd} 1200n {vdd} 1202n 0)
vd4 d4_in 0 pwl(0 0 1600n 0 1602n {vdd})
vd3 d3_in 0 pwl(0 0 1600n 0 1602n {vdd})
vd2 d2_in 0 pwl(0 0 1600n 0 1602n {vdd})
vd1 d1_in 0 pwl(0 0 1600n 0 1602n {vdd})
vd0 d0_in 0 pwl(0 0 1600n 0 1602n {vdd})

* STROBE
* After the dark read the row is discharged by about 100 mV, so that every code leaves a positive
* output. A row that pushes current reaches the next stage as nothing, so the dark row is read at
* -32, where it is positive, and the offset at code 0 is that read less the -32 step of the bright row.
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
save i(vmeas) i(vclamp)
tran 1n 2100n
let iout = i(vmeas)
meas tran iout_dark_low find iout at=950n
meas tran iout_low find iout at=1190n
meas tran iout_bright find iout at=1590n
meas tran iout_high find iout at=2090n
let offset_before_trim_na = (iout_dark_low - iout_low + iout_bright) * 1e9
let bright_ua = iout_bright * 1e6
let high_end_ua = iout_high * 1e6
let range_low_na = abs(iout_low - iout_bright) * 1e9
let range_high_na = abs(iout_high - iout_bright) * 1e9
let range_min_na = (range_low_na + range_high_na - abs(range_low_na - range_high_na)) / 2
let lsb_na = (iout_low - iout_high) / 63 * 1e9
print offset_before_trim_na bright_ua high_end_ua range_min_na range_low_na range_high_na lsb_na
.endc
.end
