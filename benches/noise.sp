Readout noise referred to the pixel gate at dark and at full scale, an estimate from .noise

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

* GATE SOURCE
* Open while the reset finds the gate level, then it holds row 0's gate for the noise runs.
vin gate_in 0 dc 0 ac 1
rin gate_in PD0 1 noisy=0

* CONTROLS
vcal cal_in 0 0
vd5 d5_in 0 0
vd4 d4_in 0 0
vd3 d3_in 0 0
vd2 d2_in 0 0
vd1 d1_in 0 0
vd0 d0_in 0 0

* ROW 0 IN RESET FOR THE FIRST OPERATING POINT
vsel0 sel_in0 0 dc {vdd}
vrst0 rst_in0 0 dc {vdd}
vrstmode rstmode_in 0 dc {vdd}
vsel1 sel_in1 0 0
vsel2 sel_in2 0 0
vrst1 rst_in1 0 0
vrst2 rst_in2 0 0

* NEXT STAGE
* The diode turns Iout into a voltage at IOUT. Its own noise belongs to the next stage, so its
* share of the input-referred total is taken out of the readout's figures.
vmeas IOUT_LOAD IOUT 0
xnext IOUT_LOAD VNEXT 0 next_stage

* CLAMP RETURN
* The clamp on S returns through its own pin, so that a row that pushes current is read.
vclamp CLAMP 0 0

.control
set num_threads=1
let vdd_v = 0
let code = 0
let bit = 0
let trial = 0
let unsigned = 0
let index = 0
let rest = 0
let bits = vector(6)
let signed = 0

* gate level of a settled reset
alter rin resistance = 1e13
op
let reset_level = v(PD0)
let full_level = reset_level - 0.25
print reset_level
set reset_gate = "$&reset_level"
set full_gate = "$&full_level"

* reset
* Output noise at the open gate, since vin reaches it only through 10 Tohm, over the band of the
* read figures. It holds the kTC of the reset and the noise of the reset current source. The
* reset loop's noise reaches far past 20 MHz and RST freezes the whole band onto the gate, so
* the noise held on the gate after the reset is larger than this figure.
noise v(PD0) vin dec 20 1k 20meg
let vn_reset_uv = onoise_total * 1e6
print vn_reset_uv
* the spectrum is in the plot before the integrated one
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_reset.dat onoise_spectrum

alter rin resistance = 1
alter vrst0 dc = 0
alter vrstmode dc = 0

* dark, at the code that trims it as the logic's search does: the largest code whose output stays
* positive, since a row that pushes current reaches the next stage as no signal at all
alter vin dc = $reset_gate
op
let const.vdd_v = v(VDD)
let const.code = -32
let const.bit = 32
while const.bit >= 1
  let const.trial = const.code + const.bit
  let const.unsigned = const.trial + 64 * (const.trial lt 0)
  let const.index = 0
  let const.rest = const.unsigned
  while const.index < 6
    let const.bits[const.index] = const.rest - 2 * floor(const.rest / 2)
    let const.rest = floor(const.rest / 2)
    let const.index = const.index + 1
  end
  alter vd0 dc = const.bits[0] * const.vdd_v
  alter vd1 dc = const.bits[1] * const.vdd_v
  alter vd2 dc = const.bits[2] * const.vdd_v
  alter vd3 dc = const.bits[3] * const.vdd_v
  alter vd4 dc = const.bits[4] * const.vdd_v
  alter vd5 dc = const.bits[5] * const.vdd_v
  op
  let const.signed = i(vmeas) - i(vclamp)
  if const.signed > 0
    let const.code = const.trial
  end
  let const.bit = const.bit / 2
end
let const.unsigned = const.code + 64 * (const.code lt 0)
let const.index = 0
let const.rest = const.unsigned
while const.index < 6
  let const.bits[const.index] = const.rest - 2 * floor(const.rest / 2)
  let const.rest = floor(const.rest / 2)
  let const.index = const.index + 1
end
alter vd0 dc = const.bits[0] * const.vdd_v
alter vd1 dc = const.bits[1] * const.vdd_v
alter vd2 dc = const.bits[2] * const.vdd_v
alter vd3 dc = const.bits[3] * const.vdd_v
alter vd4 dc = const.bits[4] * const.vdd_v
alter vd5 dc = const.bits[5] * const.vdd_v
let trim_code = const.code
print trim_code
op
let iout_dark = i(vmeas) - i(vclamp)
print iout_dark
noise v(IOUT) vin dec 20 1k 20meg 1
print all > noise_terms_dark.txt
setplot previous
wrdata noise_dark.dat inoise_spectrum

* full scale
alter vin dc = $full_gate
op
let iout_full = i(vmeas) - i(vclamp)
print iout_full
noise v(IOUT) vin dec 20 1k 20meg 1
print all > noise_terms_full.txt
setplot previous
wrdata noise_full.dat inoise_spectrum
.endc
.end
