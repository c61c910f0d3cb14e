Conveyor regulation loop at dark and full-scale column currents, and the pixel's reset loop

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/iref_mirror.spice
.include ../build/netlist/conveyor.spice
.include ../build/netlist/subtractor.spice
.include ../spice/pixel_column_lumped.spice
.include fixtures/next_stage.spice

.param vdd=1.8

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
ibias IBIAS 0 5u
vbypass BYPASS 0 0
xbias IBIAS BYPASS VBP VBPC VBN VBNC VBT VCM VCG VCLP VREG VDD 0 iref_mirror

* READ STATE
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
vcin CIN 0 {vdd-0.8}

* LOOP UNDER TEST
* The reference injection sits in series with VREG and the test currents carry no DC, so
* neither moves the operating point.
vinject VREG VREG_CONVEYOR dc 0 ac 0
xconveyor COL X RSTMODE RSTMODE_B VBN VBT VREG_CONVEYOR VDD 0 conveyor
xsubtractor X S IOUT CIN CAL CAL_B TO_VBP TO_VBP_B TO_X TO_X_B TO_J TO_J_B VBP VBPC VBN VBNC VCG VCLP CLAMP VDD 0 subtractor
xnext IOUT VDD 0 next_stage
cx X 0 15f
itest 0 COL dc 0 ac 0
igate 0 PD0 dc 0 ac 0

* PIXEL COLUMN
* Row 0 is selected, and vgate sets its current through its own gate at the levels that the
* sweep below finds for 6 uA and 0.5 uA. On a read the gate floats with its charge, and holding
* it instead moves the margins by under 0.2 deg. The reset run releases the gate through
* 10 Tohm. The other rows hold their gates at the same level. The selected row's current is
* taken on the column's own ground, where the other rows add only leakage.
vgate GATE 0 dc 0.7
rgate GATE PD0 1
vsel SEL 0 {vdd}
vrst RST 0 0
vpixel_vss PIXEL_VSS 0 0
xpixels COL PIXEL_VSS SEL 0 0 0 0 RST 0 0 0 0 PD0 GATE GATE GATE GATE pixel_column_lumped

* CLAMP RETURN
vclamp CLAMP 0 0

.control
set num_threads=1
* Every result starts out of range, so a failed assignment shows at the end.
let valid = 1
let index = 0
let margin = vector(2) * 0 - 1e9
let crossing = vector(2) * 0
let gain_low = vector(2) * 0 + 1e9
let pixel_ua = vector(2) * 0
let reset_pixel_ua = 0
let reset_gate_v = 0
let reset_margin = -1e9
let reset_crossing = 0

* gate levels for the two pixel currents
* The log of the current is nearly straight between steps, so a coarse sweep finds both levels
* within 0.2% of current.
dc vgate 0.35 1.1 15m
let log_current = ln(abs(i(vpixel_vss)) + 1e-18)
let gate_dark = 0
let gate_fs = 0
meas dc gate_dark when log_current = ln(6u) rise = 1
meas dc gate_fs when log_current = ln(0.5u) rise = 1
let const.valid = (gate_dark gt 0) and (gate_fs gt 0)
set gate_dark_value = "$&gate_dark"
set gate_fs_value = "$&gate_fs"
let supply = v(VDD)[0]
set supply_value = "$&supply"

* conveyor loop
* Two excitations per pixel current. The loop is split at node A: the reference injection gives
* A to COL, the current injection gives COL to A.
while index < 2
  if index eq 0
    alter vgate dc = $gate_dark_value
  else
    alter vgate dc = $gate_fs_value
  end
  op
  let const.pixel_ua[const.index] = i(vpixel_vss) * 1e6
  alter vinject acmag = 1
  alter itest acmag = 0
  ac dec 40 10k 10G
  let a_ref = v(xconveyor.A)
  let col_ref = v(COL)
  set reference = $curplot
  alter vinject acmag = 0
  alter itest acmag = 1
  ac dec 40 10k 10G
  let a_test = v(xconveyor.A)
  let col_test = v(COL)
  let gain = -(a_test / col_test) * ({$reference}.col_ref / {$reference}.a_ref)
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  let ugf = 0
  let phase_ugf = 1e9
  let gain_dc_db = 1e9
  meas ac ugf when gain_db = 0 fall = 1
  meas ac phase_ugf find phase_deg at = ugf
  meas ac gain_dc_db find gain_db at = 10k
  let const.valid = const.valid and (ugf gt 0) and (phase_ugf lt 1e8) and (gain_dc_db lt 1e8)
  let const.margin[const.index] = 180 + phase_ugf
  let const.crossing[const.index] = ugf / 1e6
  let const.gain_low[const.index] = gain_dc_db
  let const.index = const.index + 1
end
alter itest acmag = 0

* reset loop
* In reset MT is diode-connected through MS, COL and MR. Every series element of that loop is
* inside the pixel, so there is no wire to break. Test currents into PD0 and into COL give the
* impedances Z between the two nodes with the loop closed. Their only non-reciprocal part is MT
* through MS, and the return ratio of that transconductance is the loop gain,
* T = (Z12 - Z21) * Z12 / (Z11 * Z22 - Z12^2).
alter rgate resistance = 1e13
alter vrst dc = $supply_value
alter vrstmode dc = $supply_value
alter vrstmode_b dc = 0
alter vto_x dc = 0
alter vto_x_b dc = $supply_value
alter vto_vbp dc = $supply_value
alter vto_vbp_b dc = 0
alter vto_j dc = 0
alter vto_j_b dc = $supply_value
op
let const.reset_pixel_ua = i(vpixel_vss) * 1e6
let const.reset_gate_v = v(PD0)
alter igate acmag = 1
ac dec 40 10k 10G
let gate_by_gate = v(PD0)
let col_by_gate = v(COL)
set reference = $curplot
alter igate acmag = 0
alter itest acmag = 1
ac dec 40 10k 10G
let gate_by_col = v(PD0)
let col_by_col = v(COL)
let z11 = {$reference}.gate_by_gate
let z21 = {$reference}.col_by_gate
let reset_gain = (gate_by_col - z21) * gate_by_col / (z11 * col_by_col - gate_by_col * gate_by_col)
let reset_gain_db = db(reset_gain)
let reset_phase_deg = cph(reset_gain) * 180 / pi
let reset_ugf = 0
let reset_phase_ugf = 1e9
meas ac reset_ugf when reset_gain_db = 0 fall = 1
meas ac reset_phase_ugf find reset_phase_deg at = reset_ugf
let const.valid = const.valid and (reset_ugf gt 0) and (reset_phase_ugf lt 1e8)
let const.reset_margin = 180 + reset_phase_ugf
let const.reset_crossing = reset_ugf / 1e6

setplot const
let valid = valid and (index eq 2) and (vecmin(crossing) gt 0) and (vecmin(margin) gt -1e8)
let valid = valid and (vecmax(gain_low) lt 1e8) and (vecmin(pixel_ua) gt 0) and (reset_pixel_ua gt 0)
let valid = valid and (reset_crossing gt 0) and (reset_margin gt -1e8)
if valid
  let phase_margin_dark_deg = margin[0]
  let phase_margin_fs_deg = margin[1]
  let phase_margin_deg = vecmin(margin)
  let ugf_dark_mhz = crossing[0]
  let ugf_fs_mhz = crossing[1]
  let loop_gain_dc_db = vecmin(gain_low)
  let pixel_dark_ua = pixel_ua[0]
  let pixel_fs_ua = pixel_ua[1]
  echo "pixel_dark_ua = $&pixel_dark_ua"
  echo "pixel_fs_ua = $&pixel_fs_ua"
  echo "phase_margin_dark_deg = $&phase_margin_dark_deg"
  echo "phase_margin_fs_deg = $&phase_margin_fs_deg"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "ugf_dark_mhz = $&ugf_dark_mhz"
  echo "ugf_fs_mhz = $&ugf_fs_mhz"
  echo "loop_gain_dc_db = $&loop_gain_dc_db"
  echo "reset_pixel_ua = $&reset_pixel_ua"
  echo "reset_gate_v = $&reset_gate_v"
  echo "reset_phase_margin_deg = $&reset_margin"
  echo "reset_ugf_mhz = $&reset_crossing"
else
  echo "error: a gate level or a loop crossing was not found"
end
.endc
.end
