Saturation margins in reset, dark read and full-scale read, with IOUT at both ends of the next stage's range

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/iref_mirror.spice
.include ../build/netlist/conveyor.spice
.include ../build/netlist/subtractor.spice
.include ../build/netlist/trim_dac.spice
.include ../build/netlist/pixel.spice
.include fixtures/next_stage.spice

.param vdd=1.8
.param ibias=5u

* SUPPLIES AND BIAS
* The cells sit at the top level under short names, because ngspice's show cuts device names at
* 20 characters.
vdd VDD 0 {vdd}
ibias IBIAS 0 {ibias}
vbypass BYPASS 0 0
xb IBIAS BYPASS VBP VBPC VBN VBNC VBT VCM VCG VCLP VREG VDD 0 iref_mirror

* MODE CONTROLS
* Static levels, set for each state from the control block.
vrstmode RSTMODE 0 0
vrstmode_b RSTMODE_B 0 {vdd}
vto_x TO_X 0 {vdd}
vto_x_b TO_X_B 0 0
vto_vbp TO_VBP 0 0
vto_vbp_b TO_VBP_B 0 {vdd}
vto_j TO_J 0 {vdd}
vto_j_b TO_J_B 0 0
vcal CAL 0 0
vcal_b CAL_B 0 {vdd}
vd5 D5 0 0
vd4 D4 0 0
vd3 D3 0 0
vd2 D2 0 0
vd1 D1 0 0
vd0 D0 0 0

* SIGNAL PATH
xc COL X RSTMODE RSTMODE_B VBN VBT VREG VDD 0 conveyor
xs X S IOUT CIN CAL CAL_B TO_VBP TO_VBP_B TO_X TO_X_B TO_J TO_J_B VBP VBPC VBN VBNC VCG VCLP CLAMP VDD 0
+ subtractor
xd S D5 D4 D3 D2 D1 D0 VBN VBNC VBT VDD 0 trim_dac
vcin CIN VCM 0
vclamp CLAMP 0 0

* PIXEL
* One selected pixel. In a read its gate holds the level that the reset left, which a source through
* 1 ohm stands for here; in reset the source is lifted off by a 1 Tohm resistor.
vsel SEL 0 {vdd}
vrst RST 0 0
xp COL SEL RST PD 0 pixel
vgate GATE 0 0.8
rgate GATE PD 1

* NEXT STAGE RANGE
* IOUT is set by a source to each end of the range that the next stage's diode spans, from its
* voltage at the full-scale read's current to its voltage at 10 nA. A spare diode, on its own nodes,
* finds those voltages in the run.
vout IOUT 0 {vdd - 0.5}
xrange RANGE VDD 0 next_stage
irange RANGE 0 10n

.control
set num_threads=1
set width=400
let vdd_v = 0
let dark_high = 0
let dark_low = 0
let full_low = 0
let full_high = 0
let gate_reset = 0
let out_high = 0
let out_low = 0
let code = 0
let bit = 0
let trial = 0
let unsigned = 0
let index = 0
let rest = 0
let bits = vector(6)
let signed = 0

* RANGE AT 10 nA
op
let const.out_high = v(RANGE)
let const.vdd_v = v(VDD)

* RESET
alter vrstmode dc = const.vdd_v
alter vrstmode_b dc = 0
alter vto_x dc = 0
alter vto_x_b dc = const.vdd_v
alter vto_vbp dc = const.vdd_v
alter vto_vbp_b dc = 0
alter vrst dc = const.vdd_v
alter rgate resistance = 1e12
alter vout dc = const.out_high
op
let const.gate_reset = v(PD)
echo "STATE reset"
show m : vds vdsat id

* DARK READ
alter vrstmode dc = 0
alter vrstmode_b dc = const.vdd_v
alter vto_x dc = const.vdd_v
alter vto_x_b dc = 0
alter vto_vbp dc = 0
alter vto_vbp_b dc = const.vdd_v
alter vrst dc = 0
alter rgate resistance = 1
alter vgate dc = const.gate_reset

* Trim search as the logic makes it: the largest code whose signed output stays positive.
let const.code = -32
let const.bit = 32
while const.bit >= 1
  let const.trial = const.code + const.bit
  let const.unsigned = const.trial
  if const.unsigned < 0
    let const.unsigned = const.unsigned + 64
  end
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
  let const.signed = -i(vout) - i(vclamp)
  if const.signed > 0
    let const.code = const.trial
  end
  let const.bit = const.bit / 2
end
let const.unsigned = const.code
if const.unsigned < 0
  let const.unsigned = const.unsigned + 64
end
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
let const.dark_high = -i(vout) - i(vclamp)
echo "STATE dark_high"
show m : vds vdsat id

* FULL-SCALE READ
alter vgate dc = const.gate_reset - 0.25
op
let const.full_high = -i(vout) - i(vclamp)
echo "STATE full_high"
show m : vds vdsat id
alter irange dc = const.full_high
op
let const.out_low = v(RANGE)
alter vout dc = const.out_low
op
let const.full_low = -i(vout) - i(vclamp)
echo "STATE full_low"
show m : vds vdsat id
alter vgate dc = const.gate_reset
op
let const.dark_low = -i(vout) - i(vclamp)
echo "STATE dark_low"
show m : vds vdsat id

setplot const
let trim_code = code
let gate_reset_v = gate_reset
let iout_low_end_v = out_low
let iout_high_end_v = out_high
let dark_na = dark_high * 1e9
let full_scale_ua = full_high * 1e6
let shift_dark_na = abs(dark_high - dark_low) * 1e9
let shift_full_na = abs(full_high - full_low) * 1e9
let iout_shift_na = (shift_dark_na + shift_full_na + abs(shift_dark_na - shift_full_na)) / 2
print trim_code gate_reset_v iout_low_end_v iout_high_end_v dark_na full_scale_ua shift_dark_na shift_full_na
print iout_shift_na
.endc
.end
