Column power over six row cycles of dark rows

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
vd5 d5_in 0 0
vd4 d4_in 0 0
vd3 d3_in 0 0
vd2 d2_in 0 0
vd1 d1_in 0 0
vd0 d0_in 0 0

* ROW SEQUENCE
vsel0 sel_in0 0 pwl(0 0 103n 0 105n {vdd} 600n {vdd} 602n 0 1603n 0 1605n {vdd} 2100n {vdd} 2102n 0)
vsel1 sel_in1 0 pwl(0 0 603n 0 605n {vdd} 1100n {vdd} 1102n 0 2103n 0 2105n {vdd} 2600n {vdd} 2602n 0)
vsel2 sel_in2 0 pwl(0 0 1103n 0 1105n {vdd} 1600n {vdd} 1602n 0 2603n 0 2605n {vdd} 3100n {vdd} 3102n 0)
vrst0 rst_in0 0 pwl(0 0 250n 0 252n {vdd} 450n {vdd} 475n 0 1750n 0 1752n {vdd} 1950n {vdd} 1975n 0)
vrst1 rst_in1 0 pwl(0 0 750n 0 752n {vdd} 950n {vdd} 975n 0 2250n 0 2252n {vdd} 2450n {vdd} 2475n 0)
vrst2 rst_in2 0 pwl(0 0 1250n 0 1252n {vdd} 1450n {vdd} 1475n 0 2750n 0 2752n {vdd} 2950n {vdd} 2975n 0)
vrstmode rstmode_in 0 pwl(0 0 250n 0 252n {vdd} 500n {vdd} 502n 0 750n 0 752n {vdd} 1000n {vdd} 1002n 0 1250n 0 1252n {vdd} 1500n {vdd} 1502n 0 1750n 0 1752n {vdd} 2000n {vdd} 2002n 0 2250n 0 2252n {vdd} 2500n {vdd} 2502n 0 2750n 0 2752n {vdd} 3000n {vdd} 3002n 0)

* NEXT STAGE
vmeas IOUT_LOAD IOUT 0
xnext IOUT_LOAD VNEXT 0 next_stage

* CLAMP RETURN
* The clamp on S returns through its own pin, so that a row that pushes current is read.
vclamp CLAMP 0 0

.control
set num_threads=1
save i(vdd) i(vmeas) v(VDD)
tran 1n 3100n
meas tran supply_avg avg i(vdd) from=1600n to=3100n
meas tran supply_volts avg v(VDD) from=1600n to=3100n
meas tran supply_peak min i(vdd) from=1600n to=3100n
let column_uw = -supply_avg * supply_volts * 1e6
let supply_peak_ua = -supply_peak * 1e6
print column_uw supply_peak_ua
.endc
.end
