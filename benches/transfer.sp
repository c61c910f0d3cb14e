Column transfer: Iout against the measured gate swing, and reset settling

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

* EXPOSURE
* After a long first reset, 5 nA discharges row 0 while it is read.
iphoto PD0 0 pwl(0 0 1400n 0 1401n 5n 5400n 5n 5401n 0)

* CONTROLS
vcal cal_in 0 0
vd5 d5_in 0 0
vd4 d4_in 0 0
vd3 d3_in 0 0
vd2 d2_in 0 0
vd1 d1_in 0 0
vd0 d0_in 0 0

* ROW SEQUENCE
* A 1 us reset sets the settled level, and a second reset with the frame's timing starts from the exposed gate.
vsel0 sel_in0 0 pwl(0 0 103n 0 105n {vdd} 6000n {vdd} 6002n 0)
vrst0 rst_in0 0 pwl(0 0 250n 0 252n {vdd} 1250n {vdd} 1275n 0 5650n 0 5652n {vdd} 5850n {vdd} 5875n 0)
vrstmode rstmode_in 0 pwl(0 0 250n 0 252n {vdd} 1300n {vdd} 1302n 0 5650n 0 5652n {vdd} 5900n {vdd} 5902n 0)
vsel1 sel_in1 0 0
vsel2 sel_in2 0 0
vrst1 rst_in1 0 0
vrst2 rst_in2 0 0

* NEXT STAGE
vmeas IOUT_LOAD IOUT 0
xnext IOUT_LOAD VNEXT 0 next_stage

* CLAMP RETURN
* The clamp on S returns through its own pin, so that a row that pushes current is read.
vclamp CLAMP 0 0

.control
set num_threads=1
save i(vmeas) v(PD0)
tran 1n 6000n
meas tran pd_settled find v(PD0) at=1249n
meas tran pd_held find v(PD0) at=1395n
meas tran iout_dark find i(vmeas) at=1395n
let level_mid = pd_held - 0.125
let level_full = pd_held - 0.25
meas tran t_mid when v(PD0)=$&level_mid fall=1
meas tran t_full when v(PD0)=$&level_full fall=1
meas tran iout_mid find i(vmeas) at=t_mid
meas tran iout_fs find i(vmeas) at=t_full
meas tran pd_again find v(PD0) at=5849n
let iout_mid_ua = iout_mid * 1e6
let iout_fs_ua = iout_fs * 1e6
let iout_dark_na = iout_dark * 1e9
let injection_mv = (pd_settled - pd_held) * 1000
let reset_error_mv = abs(pd_again - pd_settled) * 1000
print iout_fs_ua iout_mid_ua iout_dark_na injection_mv reset_error_mv
set wr_singlescale
set wr_vecnames
wrdata transfer.dat i(vmeas) v(PD0)
.endc
.end
