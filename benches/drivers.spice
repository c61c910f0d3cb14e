* Everything of common.spice but the clock, for a bench that drives ck_in itself

* SUPPLIES
vdd VDD 0 {vdd}
vdig VDIG 0 {vdd}
vnext VNEXT 0 {vdd}
* IBIAS is drawn out of the pin; ibias moves it for the runs with the tile's bias off nominal.
.param ibias=5u
ibias IBIAS 0 {ibias}

* CONTROL DRIVERS
* The logic is out of reset here, so the bias filters are not bypassed.
vbypass bypass_in 0 0
* Each control reaches the readout through the same kit buffer as the logic's outputs.
xbuf_ck ck_in 0 0 VDIG VDIG CK sky130_fd_sc_hd__buf_2
xbuf_bypass bypass_in 0 0 VDIG VDIG BYPASS sky130_fd_sc_hd__buf_2
xbuf_cal cal_in 0 0 VDIG VDIG CAL sky130_fd_sc_hd__buf_2
xbuf_rstmode rstmode_in 0 0 VDIG VDIG RSTMODE sky130_fd_sc_hd__buf_2
xbuf_d5 d5_in 0 0 VDIG VDIG D5 sky130_fd_sc_hd__buf_2
xbuf_d4 d4_in 0 0 VDIG VDIG D4 sky130_fd_sc_hd__buf_2
xbuf_d3 d3_in 0 0 VDIG VDIG D3 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_in 0 0 VDIG VDIG D2 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_in 0 0 VDIG VDIG D1 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_in 0 0 VDIG VDIG D0 sky130_fd_sc_hd__buf_2

* ROW DRIVERS
xdrv_sel0 sel_in0 SEL0 0 row_driver
xdrv_sel1 sel_in1 SEL1 0 row_driver
xdrv_sel2 sel_in2 SEL2 0 row_driver
xdrv_rst0 rst_in0 RST0 0 row_driver
xdrv_rst1 rst_in1 RST1 0 row_driver
xdrv_rst2 rst_in2 RST2 0 row_driver
