Start-up calibration of the whole column with its logic, then four rows read

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/column_lumped.spice
.include fixtures/next_stage.spice
.include fixtures/photodiode.spice
.include fixtures/row_driver.spice
.include fixtures/control4.spice
.include generated/column_lumped_dut.spice
.include generated/control4_dut.spice

.param vdd=1.8
* Photodiodes integrate here, so gmin must not drain them.
.option gmin=1e-15
* The search's decisions come from the comparator's regeneration at each clock, which needs a
* tighter tolerance than the configuration's reltol of 1e-3: at 1e-3 two of four ss_hot samples,
* and at 3e-4 one of four ff_hot samples, ended one code away from a run at 3e-5. At 1e-4 all
* eight end on its codes.
.option reltol=1e-4
* The default solver, not KLU. At ff_hot KLU takes 40 ps steps through every reset after
* calibration, with no node moving, and the run takes several times as long.

* SUPPLIES
* Every node starts at 0 V and the supplies ramp up.
vdd VDD 0 pwl(0 0 100n {vdd})
vdig VDIG 0 pwl(0 0 100n {vdd})
.param ibias=5u
ibias IBIAS 0 pwl(0 0 100n {ibias})

* CLOCK AND RESET
* The power-on reset holds the logic for 2.9 us after the supply is up, the shortest hold that the
* datasheet allows. Through the bypass the filter capacitors charge from the bias current alone, and
* VBN is within 0.1 mV of its final level only after 2.9 us at ss_cold and ss_hot.
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src CLK 200
vrst_n rst_src 0 pwl(0 0 3000n 0 3001n {vdd})
rrst_n rst_src RST_N 200
xbuf_ck CLK 0 0 VDIG VDIG CK sky130_fd_sc_hd__buf_2

* PHOTODIODES
* Rows 0 to 2 stay dark, and row 3 is exposed from the end of its reset. The other 60 rows are
* reset with the rest and never read, so they are one off-pixel load.
xph0 PD0 0 photocurrent iph=0
xph1 PD1 0 photocurrent iph=0
xph2 PD2 0 photocurrent iph=0
xph3 PD3 0 photocurrent iph=0
xph_others PD_OTHERS 0 photocurrent iph=0 rows=60

* STROBE
* The gate's capacitance moves with process and temperature, so a fixed photocurrent swings it
* by 220 mV at the slow corners and 283 mV at ff_hot. The strobe therefore runs until row 3's
* gate has fallen strobe_drop below its level at 5850 ns, as in the settle bench.
.param istrobe=6n
.param strobe_drop=0.25
vstrobe STROBE_ON 0 pwl(0 0 5850n 0 5851n 1)
bstrobe PD3 0 i={istrobe} * v(STROBE_ON) * min(max((v(PD3) - v(PD3_HELD) + {strobe_drop}) / 1m, 0), 1)

* gate level held from 5850 ns
ehold PD3_TRACK 0 PD3 0 1
shold PD3_TRACK PD3_HELD FREEZE 0 hold_switch
vfreeze FREEZE 0 pwl(0 1 5850n 1 5851n 0)
chold PD3_HELD 0 1p
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* NEXT STAGE
* Iout is the current that the column takes from the diode. A row that pushes current cannot flow
* into the diode and goes to the clamp on S, so the post counts a dark read with S well above
* VCM as clipped, never as a small offset.
vmeas IOUT_LOAD IOUT 0
xnext IOUT_LOAD VDD 0 next_stage

* CLAMP RETURN
* The clamp on S returns through its own pin, so that a row that pushes current is read.
vclamp CLAMP 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeas) i(vclamp) v(xcol.xreadout.S) v(xcol.xreadout.VCM) v(CLK) v(RST_N) v(DONE) v(SAMPLE) v(PD3) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
tran 2n 7650n uic
let iout = i(vmeas)
let clamp = i(vclamp)
let lift = v(xcol.xreadout.S) - v(xcol.xreadout.VCM)
meas tran bit5 find v(D5) at=5000n
meas tran bit4 find v(D4) at=5000n
meas tran bit3 find v(D3) at=5000n
meas tran bit2 find v(D2) at=5000n
meas tran bit1 find v(D1) at=5000n
meas tran bit0 find v(D0) at=5000n
meas tran pd_exposed_from find v(PD3) at=5850n
meas tran pd_exposed_to find v(PD3) at=7550n
let trim_code = -32 * (bit5 gt 0.9) + 16 * (bit4 gt 0.9) + 8 * (bit3 gt 0.9) + 4 * (bit2 gt 0.9) + 2 * (bit1 gt 0.9) + (bit0 gt 0.9)
let fs_swing_mv = (pd_exposed_from - pd_exposed_to) * 1000
print trim_code fs_swing_mv
let ck = v(CLK)
let rst_n = v(RST_N)
let done = v(DONE)
let sample = v(SAMPLE)
wrdata calibrate.dat iout clamp lift ck rst_n done sample
.endc
.end
