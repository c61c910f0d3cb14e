Model parameters: the pixels' dark current error from reset to read

.option gmin=1e-15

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
