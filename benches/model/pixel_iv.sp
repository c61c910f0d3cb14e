Model parameters: the pixel transconductor's current against gate voltage

* RESET
* Diode-connected through MR and MS at the column's settled reset level.
vsel SEL 0 {vdd}
vcol_reset COL_RESET 0 {pd_reset}
xreset COL_RESET SEL SEL COL_RESET 0 pixel

* READ
* Column at its read level, gate swept.
vcol_read COL_READ 0 {col_read}
vgate PD_READ 0 {pd_held}
vrst_read RST_READ 0 0
xread COL_READ SEL RST_READ PD_READ 0 pixel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate 0.2 1.3 1m
let i_reset = -i(vcol_reset)
let i_read = -i(vcol_read)
wrdata pixel_iv.dat i_reset i_read
.endc
.end
