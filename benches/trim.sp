Trim range: a dark row read at DAC codes 0, -32 and +31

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
* Code 0 until 1 us, -32 (100000) until 1.5 us, then +31 (011111).
vd5 d5_in 0 pwl(0 0 1000n 0 1002n {vdd} 1500n {vdd} 1502n 0)
vd4 d4_in 0 pwl(0 0 1500n 0 1502n {vdd})
vd3 d3_in 0 pwl(0 0 1500n 0 1502n {vdd})
vd2 d2_in 0 pwl(0 0 1500n 0 1502n {vdd})
vd1 d1_in 0 pwl(0 0 1500n 0 1502n {vdd})
vd0 d0_in 0 pwl(0 0 1500n 0 1502n {vdd})

* ROW SEQUENCE
vsel0 sel_in0 0 pwl(0 0 103n 0 105n {vdd} 2100n {vdd} 2102n 0)
vrst0 rst_in0 0 pwl(0 0 250n 0 252n {vdd} 450n {vdd} 475n 0)
vrstmode rstmode_in 0 pwl(0 0 250n 0 252n {vdd} 500n {vdd} 502n 0)
vsel1 sel_in1 0 0
vsel2 sel_in2 0 0
vrst1 rst_in1 0 0
vrst2 rst_in2 0 0

* NEXT STAGE
* Held at the diode's own voltage, so an offset of either sign is read.
vhold IOUT_HOLD 0 {vdd - 0.8}
vmeas IOUT_HOLD IOUT 0

.control
set num_threads=1
save i(vmeas)
tran 1n 2000n
meas tran iout_zero find i(vmeas) at=950n
meas tran iout_low find i(vmeas) at=1450n
meas tran iout_high find i(vmeas) at=1950n
let offset_before_trim_na = iout_zero * 1e9
let range_low_na = abs(iout_low - iout_zero) * 1e9
let range_high_na = abs(iout_high - iout_zero) * 1e9
let range_min_na = (range_low_na + range_high_na - abs(range_low_na - range_high_na)) / 2
let lsb_na = (iout_low - iout_high) / 63 * 1e9
print offset_before_trim_na range_min_na range_low_na range_high_na lsb_na
.endc
.end
