Whole column with its logic: calibration, reset pass, one 64-row frame and the next frame's first rows

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/column.spice
.include fixtures/next_stage.spice
.include fixtures/photodiode.spice
.include fixtures/row_driver.spice
.include fixtures/control.spice
.include generated/column_dut.spice
.include generated/control_dut.spice
.include generated/frame_photodiodes.spice

.param vdd=1.8
* Photodiodes integrate here, so gmin must not drain them.
.option gmin=1e-15
* The search's decisions come from the comparator's regeneration at each clock, which needs a
* tighter tolerance than the configuration's reltol of 1e-3: at 1e-3 two of four ss_hot samples,
* and at 3e-4 one of four ff_hot samples, ended one code away from a run at 3e-5. At 1e-4 all
* eight end on its codes.
.option reltol=1e-4
* The default solver, not KLU, which took about 35 minutes at tt against an hour. At ff_hot KLU
* takes 40 ps steps through every reset after calibration, and with mismatch it stopped on a time
* step too small in four of ten samples at ss_hot and in one of three at tt (design notes).

* SUPPLIES
vdd VDD 0 pwl(0 0 100n {vdd})
vdig VDIG 0 pwl(0 0 100n {vdd})
.param ibias=5u
ibias IBIAS 0 pwl(0 0 100n {ibias})

* CLOCK AND RESET
* The power-on reset holds the logic for 2.9 us after the supply is up, as in the calibrate bench.
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src CLK 200
vrst_n rst_src 0 pwl(0 0 3000n 0 3001n {vdd})
rrst_n rst_src RST_N 200
xbuf_ck CLK 0 0 VDIG VDIG CK sky130_fd_sc_hd__buf_2

* NEXT STAGE
* Iout is the current that the column takes from the diode. A row that pushes current cannot flow
* into the diode and goes to the clamp on S, so the post counts a dark read with S well above
* VCM as clipped, never as a small offset.
vmeas IOUT_LOAD IOUT 0
xnext IOUT_LOAD VDD 0 next_stage

* RUN LENGTH
* The run goes on into the next frame up to the sample of its row 3 (57550 ns). A reset is judged
* only at the row's next read, so rows 2 and 3 are read again after their resets that followed a
* bright read. Row 2's strobe came once, in the reset pass, and it reads dark the second time.

* CLAMP RETURN
* The clamp on S returns through its own pin, so that a row that pushes current is read.
vclamp CLAMP 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) i(vclamp) v(xcol.xreadout.S) v(xcol.xreadout.VCM) v(SAMPLE)
tran 2n 57600n uic
let iout = i(vmeas)
let clamp = i(vclamp)
let lift = v(xcol.xreadout.S) - v(xcol.xreadout.VCM)
let sample = v(SAMPLE)
wrdata frame.dat iout clamp lift sample
.endc
.end
