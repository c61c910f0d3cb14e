Whole column with its logic: calibration, reset pass and one 64-row frame

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/column.spice
.include fixtures/photodiode.spice
.include fixtures/row_driver.spice
.include fixtures/control.spice
.include generated/column_dut.spice
.include generated/control_dut.spice
.include generated/frame_photodiodes.spice

.param vdd=1.8
* Photodiodes integrate here, so gmin must not drain them.
.option gmin=1e-15
.option klu

* SUPPLIES
vdd VDD 0 pwl(0 0 100n {vdd})
vdig VDIG 0 pwl(0 0 100n {vdd})
ibias IBIAS 0 pwl(0 0 100n 5u)

* CLOCK AND RESET
* The power-on reset holds the logic for 0.9 us after the supply is up, as in the calibrate bench.
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src CLK 200
vrst_n rst_src 0 pwl(0 0 1000n 0 1001n {vdd})
rrst_n rst_src RST_N 200
xbuf_ck CLK 0 0 VDIG VDIG CK sky130_fd_sc_hd__buf_2

* NEXT STAGE
* Held at the diode's own voltage, so an offset of either sign is read.
vhold IOUT_HOLD 0 {vdd - 0.8}
vmeas IOUT_HOLD IOUT 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) v(SAMPLE)
tran 2n 53650n uic
let iout = i(vmeas)
let sample = v(SAMPLE)
wrdata frame.dat iout sample
.endc
.end
