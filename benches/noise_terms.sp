Readout noise at dark and at full scale, term by term, from .noise with a summary per device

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

* OUTPUT
* A noiseless load turns Iout into a voltage without adding noise of its own. The source beside
* it carries the DC output current, which is measured with IOUT held first.
vhold IOUT_HOLD 0 {vdd - 0.8}
rload IOUT_HOLD IOUT 1meg noisy=0
iload IOUT_HOLD IOUT dc 0

.control
set num_threads=1

* gate level of a settled reset
alter rin resistance = 1e13
alter rload resistance = 1
op
let reset_level = v(PD0)
let full_level = reset_level - 0.25
print reset_level
set reset_gate = "$&reset_level"
set full_gate = "$&full_level"
alter rin resistance = 1
alter vrst0 dc = 0
alter vrstmode dc = 0

* dark
alter vin dc = $reset_gate
op
let iout_dark = -i(vhold)
set load_current = "$&iout_dark"
alter iload dc = $load_current
alter rload resistance = 1e6
noise v(IOUT) vin dec 20 1k 20meg 1
echo TERMS dark
print all

* full scale
alter vin dc = $full_gate
alter iload dc = 0
alter rload resistance = 1
op
let iout_full = -i(vhold)
print iout_full
set load_current = "$&iout_full"
alter iload dc = $load_current
alter rload resistance = 1e6
noise v(IOUT) vin dec 20 1k 20meg 1
echo TERMS full
print all
.endc
.end
