Row read while 16 overexposed rows of the column go dark between its reset and its read (review finding R6)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/column.spice
.include fixtures/photodiode.spice
.include fixtures/row_driver.spice
.include fixtures/next_stage.spice
.include generated/column_dut.spice
.include generated/scene_photodiodes.spice
.include generated/idle_rows.spice
.include common.spice

.param vdd=1.8
* Photodiodes integrate here, so gmin must not drain them.
.option gmin=1e-15
.option klu

* SCENE
* Rows 3 to 18 carry 5 nA from the start, so their photodiodes already sit below ground at the
* operating point and MR draws the photocurrent from COL. A first run keeps the scene, a second
* darkens these rows at 2000 ns, after row 1's reset and before its read.
.param iph_scene=5n
.param scene_off=1

* STROBE
* Row 1 reads about 1 uA at tt. The column is untrimmed here, and at ss_hot its -350 nA offset
* would take a dimmer row to zero, where the output clips.
.param istrobe=1.1n
istrobe PD1 0 pwl(0 0 1700n 0 1701n {istrobe} 2500n {istrobe} 2501n 0)

* NEXT STAGE
* The row reads about 1 uA, well clear of the output's clip at zero, so the diode's own current is
* the reading.
xnext IOUT VNEXT 0 next_stage

* CONTROLS
vcal cal_in 0 0
vd5 d5_in 0 0
vd4 d4_in 0 0
vd3 d3_in 0 0
vd2 d2_in 0 0
vd1 d1_in 0 0
vd0 d0_in 0 0

* ROW SEQUENCE
* The settle bench's sequence: rows 0, 1 and 2 reset in turn, then read with the frame's timing.
vsel0 sel_in0 0 pwl(0 0 103n 0 105n {vdd} 600n {vdd} 602n 0 2603n 0 2605n {vdd} 3100n {vdd} 3102n 0)
vsel1 sel_in1 0 pwl(0 0 603n 0 605n {vdd} 1100n {vdd} 1102n 0 3103n 0 3105n {vdd} 3600n {vdd} 3602n 0)
vsel2 sel_in2 0 pwl(0 0 1103n 0 1105n {vdd} 2600n {vdd} 2602n 0 3603n 0 3605n {vdd})
vrst0 rst_in0 0 pwl(0 0 250n 0 252n {vdd} 450n {vdd} 475n 0 2750n 0 2752n {vdd} 2950n {vdd} 2975n 0)
vrst1 rst_in1 0 pwl(0 0 750n 0 752n {vdd} 950n {vdd} 975n 0 3250n 0 3252n {vdd} 3450n {vdd} 3475n 0)
vrst2 rst_in2 0 pwl(0 0 1250n 0 1252n {vdd} 1450n {vdd} 1475n 0)
vrstmode rstmode_in 0 pwl(0 0 250n 0 252n {vdd} 500n {vdd} 502n 0 750n 0 752n {vdd} 1000n {vdd} 1002n 0 1250n 0 1252n {vdd} 1500n {vdd} 1502n 0 2750n 0 2752n {vdd} 3000n {vdd} 3002n 0 3250n 0 3252n {vdd} 3500n {vdd} 3502n 0)

* CLAMP RETURN
* The clamp on S returns through its own pin, so that a row that pushes current is read.
vclamp CLAMP 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xnext.xdiode.msky130_fd_pr__pfet_01v8[id] i(vclamp) v(PD1) v(PD3) v(PD18)
* Row 1's sample is 100 ns after its select at 3105 ns.
tran 1n 3250n
let irow = @m.xnext.xdiode.msky130_fd_pr__pfet_01v8[id] - i(vclamp)
meas tran row_static find irow at=3205n
meas tran pd_saturated find v(PD3) at=900n
let row_static_na = row_static * 1e9
print row_static_na pd_saturated
* A row near zero sits at the output's clip, where the scene's error cannot show: fail.
if row_static_na < 100
  echo "error: row 1 reads below 100 nA with the scene kept, too near the output's clip at zero"
  quit 1
end

alterparam scene_off=2000n
reset
tran 1n 3250n
let irow = @m.xnext.xdiode.msky130_fd_pr__pfet_01v8[id] - i(vclamp)
meas tran row_changed find irow at=3205n
meas tran pd_dark_read find v(PD3) at=3205n
let row_changed_na = row_changed * 1e9
let scene_error_na = row_changed_na - tran1.row_static_na
let error_per_row_na = scene_error_na / 16
print row_changed_na pd_dark_read scene_error_na error_per_row_na
.endc
.end
