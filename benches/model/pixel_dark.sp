Model parameters: the photodiode node's capacitance and its dark discharge over a frame

.include ../fixtures/photodiode.spice

* Photodiodes integrate here, so gmin must not drain them.
.option gmin=1e-15

* CAPACITANCE
* The node is held through 1 Gohm, so only its capacitance answers at 1 MHz, while the junction's
* reverse current at 70 C moves it by a few mV only.
vhold_cap HOLD_CAP 0 {pd_held}
rhold PD_CAP HOLD_CAP 1e9
iprobe 0 PD_CAP dc 0 ac 1
vcol_cap COL_CAP 0 {col_read}
xcap COL_CAP 0 0 PD_CAP 0 pixel

* DARK DISCHARGE
* Reset for 200 ns, then idle for a frame with only the dark current.
vcol_dark COL_DARK 0 {pd_reset}
vrst_dark RST_DARK 0 pwl(0 {vdd} 200n {vdd} 225n 0)
xdark COL_DARK 0 RST_DARK PD_DARK 0 pixel
xphoto PD_DARK 0 photocurrent

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pd_ff = 1e15 / (2 * pi * 1e6 * mag(v(PD_CAP)))
print c_pd_ff
tran 1n 32300n 0 10n
meas tran pd_start find v(PD_DARK) at=300n
meas tran pd_end find v(PD_DARK) at=32300n
let droop_mv = (pd_start - pd_end) * 1000
print droop_mv
.endc
.end
