Conveyor regulation loop gain at dark and full-scale column currents

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/iref_mirror.spice
.include ../build/netlist/conveyor.spice
.include ../build/netlist/subtractor.spice
.include ../build/netlist/pixel.spice
.include fixtures/next_stage.spice

.param vdd=1.8

* SUPPLIES AND BIAS
vdd VDD 0 {vdd}
ibias IBIAS 0 5u
vbypass BYPASS 0 0
xbias IBIAS BYPASS VBP VBPC VBN VBNC VBT VCM VREG VDD 0 iref_mirror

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
* The reference injection sits in series with VREG, and the test current enters COL
* from an ideal source, so neither changes the loop.
vinject VREG VREG_CONVEYOR dc 0 ac 0
xconveyor COL X RSTMODE RSTMODE_B VBN VBT VREG_CONVEYOR VDD 0 conveyor
xsubtractor X S IOUT CIN CAL CAL_B TO_VBP TO_VBP_B TO_X TO_X_B TO_J TO_J_B VBP VBPC VBN VBNC VDD 0 subtractor
xnext IOUT VDD 0 next_stage

* COLUMN LOAD
* The selected pixel is kept for its capacitance with its gate grounded, and a
* bench sink sets the pixel current.
xpixel COL VDD 0 0 0 pixel
ipixel COL 0 dc 6u
itest 0 COL dc 0 ac 0
ccol COL 0 200f
cx X 0 15f

.control
set num_threads=1
* Two excitations per column current. The loop is split at node A: the reference
* injection gives A to COL, the current injection gives COL to A.
let margin = vector(2)
let crossing = vector(2)
let gain_low = vector(2)
let pixel_current = vector(2)
let pixel_current[0] = 6u
let pixel_current[1] = 0.5u
let index = 0
while index < 2
  alter ipixel dc = pixel_current[index]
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
  meas ac ugf when gain_db = 0 fall = 1
  meas ac phase_ugf find phase_deg at = ugf
  meas ac gain_dc_db find gain_db at = 10k
  let const.margin[const.index] = 180 + phase_ugf
  let const.crossing[const.index] = ugf / 1e6
  let const.gain_low[const.index] = gain_dc_db
  let const.index = const.index + 1
end

setplot const
let phase_margin_dark_deg = margin[0]
let phase_margin_fs_deg = margin[1]
let phase_margin_deg = vecmin(margin)
let ugf_dark_mhz = crossing[0]
let ugf_fs_mhz = crossing[1]
let loop_gain_dc_db = vecmin(gain_low)
echo "phase_margin_dark_deg = $&phase_margin_dark_deg"
echo "phase_margin_fs_deg = $&phase_margin_fs_deg"
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_dark_mhz = $&ugf_dark_mhz"
echo "ugf_fs_mhz = $&ugf_fs_mhz"
echo "loop_gain_dc_db = $&loop_gain_dc_db"
.endc
.end
