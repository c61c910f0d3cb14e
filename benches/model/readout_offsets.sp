Model parameters: the comparator's threshold and the DAC's steps, referred to the current at S

.include ../../spice/readout.spice
.include ../fixtures/next_stage.spice

* The comparator's threshold comes from its regeneration at each clock, which needs a tighter
* tolerance than the configuration's reltol of 1e-3, as in the calibrate bench: the comparator's
* sigma at tt came out at 25.2 nA at 1e-3 and 18.5 nA at 3e-4, against 12.8 nA at 1e-4.
.option reltol=1e-4

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ibias IBIAS 0 5u
vbypass BYPASS 0 0
vrstmode RSTMODE 0 0

* PIXEL
* A dark pixel's current drawn from COL. With stepping, it rises by 200 nA from 0.5 to 1 us, the
* second slot of 500 ns. Without, it ramps slowly from i_start from 1 us, through the comparator's
* threshold.
.param stepping=1 i_pixel=6u i_start=6u ramp=2n
bpixel COL PIXEL I = {stepping} ? {i_pixel} + 200e-9 * min(max((time - 0.5e-6) / 10e-9, 0), 1) * min(max((1e-6 - time) / 10e-9, 0), 1)
+ : {i_start} + {ramp} * max(time - 1e-6, 0) / 100e-9
vpixel PIXEL 0 0

* CLOCK AND CALIBRATION
vck CK 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vcal CAL 0 {(1 - stepping) * vdd}

* NEXT STAGE
vmeas IOUT_LOAD IOUT 0
xnext IOUT_LOAD VDD 0 next_stage

xreadout IBIAS BYPASS COL IOUT CLAMP CK CAL RSTMODE D5 D4 D3 D2 D1 D0 DOUT VDD 0 readout

* CLAMP RETURN
vclamp CLAMP 0 0
