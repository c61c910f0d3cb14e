Model parameters: the pixels' dark current error from reset to read

.option gmin=1e-15
* Each pixel's error is the charge that its reset switch leaves on the held gate, which needs a
* tighter tolerance than the configuration's reltol of 1e-3: at 1e-3 the pixels' sigma at ss_hot
* came out at 7.6 nA against 15.9 nA at 1e-4.
.option reltol=1e-4

* ONE PIXEL
* The column forces the reset current into the diode-connected pixel, then RST falls slowly.
* The conveyor pulls COL to its read level 25 ns after RST has fallen, as RSTMODE falls, and
* the current that it takes is the pixel's error.
.subckt pixel_reset_read HOLD VDD RST SEL
isource VDD COL {i_reset}
xpixel COL SEL RST PD 0 pixel
bhold COL HOLD I = min(max((time - 1050n) / 20n, 0), 1) * (v(COL) - {col_read}) * 0.1
.ends

vdd VDD 0 {vdd}
vsel SEL 0 {vdd}
vrst RST 0 pwl(0 {vdd} 1000n {vdd} 1025n 0)
