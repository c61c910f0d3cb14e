# Self-calibrating current-mode column readout

This IP is one column of a 64-row machine-vision imager on SKY130 at 1.8 V. Each pixel's
transconductor is reset as a diode carrying a reference current, and on read the column outputs
the drop of that current as a microamp current (Iout) to a current-domain compression stage. The
pixel's threshold cancels in this differential accumulation. A 6-bit trim DAC at the summing node,
set at start-up by a successive-approximation search with the pixel held dark, removes the
column's own offset.

```
 IBIAS ─► iref_mirror ─ VBP VBPC VBN VBNC VCM VREG ─────────────────────────────┐
                                                                                 │
  VDD ── MP_in ══ gate line GP ══ MP_out ── VDD             subtractor           │
          │  reset: GP to VBP (7 uA source)  │                                   │
          │  read:  GP to X (mirror diode)   S ── trim_dac (D5..D0)              │
          X                                  │ ── I_sub and centring sink        │
          │                                  ├── CAL ── comparator ─► DOUT       │
   conveyor: MC, amplifier holds COL at VREG └── /CAL ── IOUT ─► next stage      │
          │  RSTMODE: regulation off, MC on                                      │
         COL ── I_col keep-alive sink                                            │
          │                                                                      │
   64 x pixel: COL ─MS(SEL)─ MT(gate PD) ─ VSS ;  PD ─MR(RST)─ COL ;  PD junction
```

`column_ctrl` runs the start-up calibration, a reset pass that gives every row its own reset, and
then the row sequence (five 100 ns clocks a row, Iout valid 100 ns after row select).

## Results

Figures from the CI run of commit 406a440 (`.ci/run` on a clean clone beside `../shared` with an
empty HOME, 2026-12-26, 33 minutes on 8 cores and 160 minutes of CPU, exit 0). The column's
benches simulate the four drawn cells as extracted and the trim DAC, the comparator and the
readout's gates as schematics. Signoff's own table marks each row "on the schematic", and its
note names those blocks as simulated with no layout extracted. Where a row has mismatch samples,
the worst sample of the corner is given. The samples are a new draw since the trim DAC's units
became one device each (design notes, CI over its aim).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| settling, dark to full scale | at most 100 ns | 54.9 | 59.1 | 64.8 | 57.3 | met |
| settling, stretch | at most 50 ns | 54.9 | 59.1 | 64.8 | 57.3 | missed (stretch, gates nothing), pending |
| cal_clocks | at most 20 clocks | 18 | 18 | 18 | 18 | met |
| dark_offset, 10 samples | at most 100 nA | 76.1 | 78.7 | 52.6 | 51.4 | met |
| offset_before_trim | printed, nA | -1.8 | -263.8 | -351.9 | 18.8 | printed |
| trim_range | at least 600 nA | 1034 | 1036 | 1013 | 1030 | met |
| full_scale | at least 4.0 uA | 5.15 | 5.04 | 4.47 | 5.08 | met |
| noise | at most 1000 uV rms | 605 | 550 | 579 | 655 | met |
| power | at most 180 uW, tt | 74.2 | | | | met |
| model_agreement, model against transistors | at most 3% | 0.32 | 1.64 | 1.98 | 0.72 | met |
| fpn_stretch, model | at most 0.7% of full scale | 0.33 | 0.45 | 0.45 | 0.59 | met (stretch) |
| function_corners | at least 4.0 uA | 5.06 | 4.93 | 4.33 | 5.23 | met |
| function_frame, 3 samples | at most 100 nA, tt | 49.3 | | | | met |
| loop_stability | at least 60 deg | 68.4 | 73.1 | 73.1 | 65.5 | met |
| logic_bench, failures | 0 | 0 | | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | | met |
| flow_setup_slack | at least 0 ns | 3.61 | | | | met |
| flow_hold_slack | at least 0 ns | 0.25 | | | | met |
| flow_violations | 0 | 0 | | | | met |
| noise_dark (project row) | at most 1000 uV rms | 298 | 287 | 368 | 322 | met |
| dark_spread, mean and 3 sigma of 10 samples (project row) | within 100 nA | 111.1 | 134.5 | 103.6 | -88.2 | missed at tt, ss_cold and ss_hot, pending |
| dim_after_dark (project row) | at most 100 ns | 73.8 | 110.3 | 100.4 | 57.2 | missed at ss_cold and ss_hot, pending |
| output_excursion (project row) | at most 1 uA | 2.20 | 0.58 | 0.68 | 3.97 | missed at tt and ff_hot, pending |

The dark_spread figures are the outer end of the mean plus or minus three sigma of the ten
samples' dark rows, as signoff judges them. The column ended SIGNOFF OPEN: every other item
passed, its three planted faults among them, and the four drawn cells ended SIGNOFF PASS. The lock check
passed in all five configurations. The transfer bench's reset error at ss_cold, which shows that
the reset reaches its level there (review V5), is 0.16 mV. The three missed project rows and their
attempts are in `signoff/pending` and `doc/design_notes.rst`, as is the stretch settling row. The
logic bench also prints two departures of the start-up timing from the plan, apart from its
failures; they are listed in `signoff/pending` too. The settle bench integrates with Gear, so the
output excursion no longer reads the trapezoidal rule's ringing (design notes, trapezoidal ringing
in the settle bench).

### Drawn cells

Each drawn cell has its own configuration, in which DRC (KLayout deck and Magic) and LVS pass and
its one row is simulated on its extracted netlist at the four corners (CI run of commit f917acc).

| cell | size | row | limit | extracted, worst to best | verdict |
|---|---|---|---|---|---|
| pixel | 10.0 x 10.0 um | settling | at most 100 ns | 59.6 (ss_hot) to 47.7 ns | SIGNOFF PASS |
| conveyor | 20.4 x 30.7 um | loop_stability | at least 60 deg | 65.0 (ff_hot) to 73.0 deg | SIGNOFF PASS |
| iref_mirror | 95.1 x 70.3 um | full_scale | at least 4.0 uA | 4.46 (ss_hot) to 5.29 uA | SIGNOFF PASS |
| subtractor | 36.4 x 17.0 um | settling | at most 100 ns | 62.5 (ss_hot) to 51.6 ns | SIGNOFF PASS |

The cell configurations simulate the drawn pixel beside their own cell, so the column line's
capacitance is in every cell's run, and the other cells as schematics. The four layout scripts
share their drawing primitives in `layout/common.tcl`.

### Records outside CI

Crossings (`make crossings JOBS=3` at commit f917acc, 2026-12-25, 27 minutes, calibrate at the
nominal sample only). Every block works at every crossing. The only specification row missed is
the output excursion, as at the main corners, and the stretch settling row (which gates nothing)
is missed at four of the five; for them `signoff sim` ends with exit 1 and `make crossings` with
exit 2.

| crossing | settling ns | excursion uA | dark row nA | full-scale read uA | full_scale uA | trim range nA | loop deg | noise uV |
|---|---|---|---|---|---|---|---|---|
| ss, 0 C, 1.62 V, passives low | 47.9 | 1.19 | 44.1 | 4.76 | 5.15 | 1041 | 67.8 | 598 |
| ss, 70 C, 1.62 V, passives low | 53.1 | 1.46 | 21.9 | 4.16 | 4.65 | 1026 | 67.9 | 629 |
| ff, 70 C, 1.62 V, passives low | 59.0 | 2.53 | -38.4 | 5.16 | 4.98 | 1010 | 66.7 | 664 |
| ff, 0 C, 1.98 V, passives low | 50.4 | 5.48 | 40.4 | 5.49 | 5.45 | 1029 | 64.3 | 705 |
| ff, 70 C, 1.98 V, passives high | 67.7 | 3.93 | 6.8 | 5.36 | 4.99 | 1027 | 69.9 | 613 |

In an earlier session's run, at a commit of its own that did not land, the calibrate bench at the
first crossing also ran seven mismatch samples before the run was stopped: their worst dark rows
were 35.5 to 68.1 nA. Its other figures were the same as the table's to the printed digit.

Full scale with IBIAS 10% low: 4.28 uA at ss_hot (`signoff sim signoff/column.toml transfer
--corner ss_hot --samples 0 --at ibias=4.5u` at commit f917acc, 2026-12-25, with the drawn cells
extracted), against the 4.0 uA that the plan asks. An earlier run with all cells as schematics,
before they were drawn, gave 4.24 uA, against 4.44 uA at 5 uA in the same setting.

Dark signal of one frame (dark bench, a dark row read 32 us after its reset, `signoff sim
signoff/column.toml dark --corner tt,ss_cold,ss_hot,ff_hot` at commit f917acc, 2026-12-25): 11.6
nA at tt, 8.2 nA at ss_cold, 129.6 nA at ss_hot and 207.9 nA at ff_hot. At the hot corners it is
the kit junction's reverse current, and it adds to the offset of every dark row that a frame
reads.

Scene change (`make scene-change` at commit f917acc, 2026-12-25, the studies configuration's
`scene` bench, untrimmed, drawn cells as in the column's configuration). Rows 3 to 18 carry 5 nA
and sit below ground, so their MR draws from COL. Row 1 is read once with that scene kept and once
with those rows darkened after row 1's reset; the difference is the error of a changing scene
(review finding R6). Row 1 reads about 1 uA rather than a dark level, because the untrimmed
column at ss_hot would take a dark row below zero, where the output clips (design notes, scene
change row clipped at ss_hot); the error is the leak on COL and adds to any row that is read.

| corner | row, scene kept nA | row, scene changed nA | error nA | per saturated row nA |
|---|---|---|---|---|
| tt | 890.9 | 952.4 | 61.5 | 3.84 |
| ss_cold | 553.6 | 614.6 | 61.0 | 3.81 |
| ss_hot | 337.0 | 364.8 | 27.8 | 1.74 |
| ff_hot | 1014.2 | 1068.5 | 54.3 | 3.40 |

Each is within the plan's bound of one photocurrent, 5 nA, per saturated row (80 nA for 16
rows). The datasheet states it.

Model records (`make model-records JOBS=4` at commit 86758d9, 2026-12-25, 8 minutes): the model
bench at the four corners, then the model's tables from the parameter files that it leaves. The
model meets the transistors within 0.32, 1.64, 1.98 and 0.75% at mid-swing at tt, ss_cold, ss_hot
and ff_hot. Its parameters:

| corner | K'(W/L) uA/V² | Iref uA | gm uS | trim step nA | comparator sigma nA | step error sigma nA | pixel sigma nA | C_PD fF | dark current fA |
|---|---|---|---|---|---|---|---|---|---|
| tt | 78.1 | 5.95 | 30.5 | 33.5 | 13.7 | 1.6 | 7.2 | 28.9 | 62 |
| ss_cold | 77.0 | 6.26 | 31.1 | 33.5 | 17.1 | 1.6 | 16.6 | 31.9 | 4.1 |
| ss_hot | 56.1 | 6.22 | 26.4 | 32.9 | 13.2 | 1.8 | 14.9 | 32.5 | 4934 |
| ff_hot | 74.5 | 5.86 | 29.6 | 33.5 | 16.9 | 2.0 | 24.0 | 25.5 | 4939 |

The comparator and step sigmas come from five seeds of one readout each, so they include the
part of the kit's mismatch that is drawn once a run, and are an upper bound of the spread
between columns (design notes, pixel spread taken between runs).

- Transfer and linearity: the square law bends the transfer 9.0 to 11.8% of full scale away from
  the straight line through zero and full scale at mid-swing, the most at tt and the least at
  ss_hot.
- Noise against signal at tt: kT/C on the photodiode node is 379 uV at the gate (344 to 431 uV
  over the corners), and the shot noise of the photo charge grows from 19 uV in the dark to
  1177 uV at full scale. Neither is in the readout noise row.
- Dark signal from 0 to 70 C: from ss_hot's 4934 fA at 70 C, doubling every 8 C gives 11.5 fA
  and 0.4 nA of output per frame at 0 C. From ss_cold's 4.1 fA at 0 C it gives only 1758 fA at
  70 C, so the kit junction's current rises faster than the specification's 8 C doubling, and the
  model's dark signal is only as good as the corner it was taken at.
- FPN against the trim step: at ff_hot, the worst corner, the column FPN falls only from 0.61% to
  0.58% of full scale when the step goes from 33.5 to 10 nA, because the comparator's and the
  pixel's spreads set it.

Frame over mismatch (`make frame-mismatch`'s `signoff sim` call run per corner, `signoff sim
signoff/column.toml frame --corner ss_hot --samples 10 -j 5` and the same at ff_hot, at commit
f917acc, 2026-12-25; the default solver, the seeds of the make target; 111 and 130 minutes side
by side with other runs). All twenty samples ended. Figures in nA except full scale.

| corner, sample | worst dark row | mean of dark rows | full-scale rows, least (uA) | dark rows after a bright read, worst |
|---|---|---|---|---|
| ss_hot 1 | 166.6 | 131.5 | 4.27 | 166.6 |
| ss_hot 2 | 123.7 | 85.1 | 4.30 | 123.7 |
| ss_hot 3 | 124.7 | 95.0 | 4.11 | 124.7 |
| ss_hot 4 | 157.8 | 111.0 | 4.31 | 153.2 |
| ss_hot 5 | 131.8 | 92.9 | 4.22 | 121.3 |
| ss_hot 6 | 144.6 | 110.7 | 4.18 | 144.6 |
| ss_hot 7 | 136.9 | 109.4 | 4.34 | 136.9 |
| ss_hot 8 | 118.7 | 90.6 | 4.18 | 118.7 |
| ss_hot 9 | 110.9 | 66.8 | 4.25 | 110.9 |
| ss_hot 10 | 131.9 | 98.5 | 4.20 | 131.9 |
| ff_hot 1 | 206.9 | 149.2 | 5.16 | 206.9 |
| ff_hot 2 | 165.9 | 117.5 | 5.25 | 165.9 |
| ff_hot 3 | 158.0 | 113.9 | 4.95 | 154.0 |
| ff_hot 4 | 177.9 | 126.8 | 5.22 | 171.1 |
| ff_hot 5 | 201.9 | 152.4 | 5.16 | 195.5 |
| ff_hot 6 | 131.9 | 91.7 | 5.03 | 131.9 |
| ff_hot 7 | 170.3 | 130.0 | 5.27 | 170.3 |
| ff_hot 8 | 188.1 | 135.2 | 5.13 | 174.5 |
| ff_hot 9 | 142.8 | 93.9 | 5.18 | 142.8 |
| ff_hot 10 | 169.2 | 111.8 | 5.09 | 169.2 |

The worst dark row is 166.6 nA at ss_hot and 206.9 nA at ff_hot, both in sample 1. Most of it is
the frame's dark signal (129.6 and 207.9 nA in the dark bench above), which the specification's
frame row judges at tt only. The least full-scale row is 4.11 uA at ss_hot (sample 3). An earlier
session's run, at a commit of its own that did not land, had ended twelve of these samples (one
of them on KLU); their worst dark rows read the same to within 0.2 nA.

## Blocks

| block | kind | file |
|---|---|---|
| pixel | xschem leaf cell, drawn in Magic | `xschem/pixel.sch`, `layout/pixel.tcl` |
| iref_mirror | xschem leaf cell, drawn in Magic | `xschem/iref_mirror.sch`, `layout/iref_mirror.tcl` |
| conveyor | xschem leaf cell, drawn in Magic | `xschem/conveyor.sch`, `layout/conveyor.tcl` |
| subtractor | xschem leaf cell, drawn in Magic | `xschem/subtractor.sch`, `layout/subtractor.tcl` |
| trim_dac | xschem leaf cell | `xschem/trim_dac.sch` |
| comparator | xschem leaf cell | `xschem/comparator.sch` |
| readout | hand-written SPICE | `spice/readout.spice` |
| pixel_column | SPICE typed out by `spice/pixel_column.py` | `spice/pixel_column.spice` |
| column | hand-written SPICE | `spice/column.spice` |
| pixel_rows, off-pixel load | SPICE typed out at build time by `spice/pixel_rows.py` from the extracted pixel | `build/lumped/pixel_rows.spice` |
| pixel_column_lumped | SPICE typed out by `spice/pixel_column.py lumped` | `spice/pixel_column_lumped.spice` |
| column_lumped | hand-written SPICE | `spice/column_lumped.spice` |
| column_ctrl | SystemVerilog | `rtl/column_ctrl.sv` |
| logic testbench and reset test | SystemVerilog, run by Python | `verif/` |
| flow of column_ctrl | OpenROAD-flow-scripts configuration and script | `flow/` |
| model and its bench | Python and ngspice decks | `column_readout/model.py`, `column_readout/model_bench.py`, `benches/model/` |

## Layout

A drawn cell is a Magic Tcl script, `layout/CELL.tcl`, that places the kit's own device
generators and paints the wiring. `make gds` writes `build/gds/CELL.gds`, and `make plots` renders
`doc/plots/CELL_layout.png` with KLayout. A cell is added by naming it in `DRAWN` in the Makefile
and giving its signoff configuration the layout key `build/gds/{cell}.gds`.
`signoff extract signoff/CELL.toml CELL` matches the layout against its schematic in seconds and
writes the extracted netlist to `build/extracted/CELL.spice`.

The pixel is a 10 um x 10 um tile that abuts in a column of 64 and side by side. The 5 um x 5 um
photodiode fills the upper left quarter with a single contact in its corner, and the three
transistors sit in a row below it. The row lines run under the transistors, so that no row line
crosses the PD wiring.

| port | layer | runs |
|---|---|---|
| COL | metal2 | bottom edge to top edge |
| VSS | metal2, and metal1 | bottom edge to top edge, and left edge to right edge |
| SEL | metal1 | left edge to right edge |
| RST | metal1 | left edge to right edge |
| PD | metal1 pad on the local-interconnect node | inside the cell |

![pixel layout](doc/plots/pixel_layout.png)

The conveyor is 20.4 um wide and 30.7 um tall. The keep-alive resistor RK fills the lower third
as a 23-finger snake, and the 9 um x 9 um MIM capacitor CA lies over it with its bottom plate on
VSS. Five transistor rows sit above them. From the bottom they hold MT, MB and MK, then the input
pair with MC, the followers with MRS and MBY, the load mirror and, under the VDD rail, the source
mirror. The input pair, the followers and both mirrors are interdigitated about a common centre
(MIC MIR MIR MIC, MFC MFR MFR MFC, MLC MLR MLR MLC and MSC MSR MPB MPB MSR MSC), with a dummy at
each end of every matched row. The two tail contacts of the input pair are joined to MT on a
metal1 track below the row. MK, MC and MBY are stacked at the right edge, so COL and X stay in
short metal2 runs below the RSTMODE lines.

| port | layer | runs |
|---|---|---|
| COL | metal2 | from MK up to the follower gates, inside the cell |
| X | metal2 | from MC up to MBY, inside the cell |
| RSTMODE | metal1 | left edge to right edge, with no device on it |
| RSTMODE_B | metal1 | left edge to right edge |
| VBN | metal1 | left edge to right edge |
| VBT | metal1 | left edge to right edge |
| VREG | metal1 | left edge to right edge |
| VDD | metal1 | left edge to right edge, along the top |
| VSS | metal1 | left edge to right edge, along the bottom and above the resistor |

![conveyor layout](doc/plots/conveyor_layout.png)

The subtractor is a 36.4 um x 17.0 um block. The mirror (MPIN, MPOUT) and its cascodes (MPINC,
MPOUTC) fill two rows in one n-well at the top, each row holding 14 units in ABBA order with a
dummy tied to VDD at either end. The input units are contacted at the lower end of their gates
and the output units at the upper end, so GP_IN and GP_OUT each run as a single metal1 strap along
the mirror row. The sink cascode MSUBC, the sink MSUB and RSUB lie below. RSUB is drawn as two
18.65 um bars in series inside its substrate ring, which also ties the substrate to VSS.

The five transmission gates stand in a column at the right edge, each with its P and N side by
side. GP_IN and S reach them in metal2 from spines on their left, and the switch controls leave in
metal3 towards the right edge, so no control line crosses GP_IN, GP_OUT or S. The extracted wiring
adds 13 fF to GP_IN and 10 fF to GP_OUT.

| port | layer | runs |
|---|---|---|
| X, S | metal1 | left edge to the switch column |
| VBPC, VBNC, VBN | metal1 | left edge to their gate rows |
| VDD | metal1 | left edge along the top |
| VSS | metal1 | left edge along the bottom of the sink rows |
| IOUT, CIN, VBP | metal1 | switch column to the right edge |
| CAL, CAL_B, TO_VBP, TO_VBP_B, TO_X, TO_X_B, TO_J, TO_J_B | metal3 | switch column to the right edge |

![subtractor layout](doc/plots/subtractor_layout.png)

The bias cell, iref_mirror, is 95.1 um wide and 70.3 um tall. Its transistors stand in rows along
the bottom edge above a VSS rail with a substrate tap: the bypass switches with their inverter
and the VCM diode on the left, the PMOS mirror in the middle and the NMOS lines on the right. A
channel of 17 metal3 tracks, one for each net that leaves its group, runs above them from edge to
edge. Device terminals rise to it on metal2, and the resistor heads come down to it on metal4.
The nine resistors are snakes of the kit's generator in one block above the channel, and the
four 16 um x 16 um MIM capacitors stand in a row on top, each above its own filter resistor.

The PMOS mirror is one row of ten single-finger units, MPN MPR MPV MPR MPT MPR MPR MPV MPR MPN,
with a dummy at each end and the cascodes in the same order in the row above. The MPR fingers are
0.45 um wide and all others 0.5 um, and the narrower ones sit lower so that every gate contact
lands on the one gate line. The fingers of one device share their middle node on a metal2 line
between the two rows. The NMOS row holds the VBT mirror as dummy, MNCM, MNT, MNCM, dummy, and the
lvt reference as dummy, MNR, MNR, dummy, with MNCMC and MNRC above their own fingers. Every dummy
has all its terminals on its rail (VDD or VSS), so LVS drops it. Because Magic extracts a snake
resistor 4.16 um shorter than the sum of its fingers and 0.13 um longer at each bend, the script
sets the finger length from the schematic's L, and the extracted lengths agree with it to 0.02%.

| port | layer | runs |
|---|---|---|
| IBIAS | metal3 track at y = 13.8 um | left edge to right edge |
| BYPASS | metal3 track at y = 10.6 um | left edge to right edge |
| VBP | metal3 track at y = 14.6 um | left edge to right edge |
| VBPC | metal3 track at y = 19.4 um | left edge to right edge |
| VBN | metal3 track at y = 21.0 um | left edge to right edge |
| VBNC | metal3 track at y = 20.2 um | left edge to right edge |
| VBT | metal3 track at y = 12.2 um | left edge to right edge |
| VCM | metal3 track at y = 11.4 um | left edge to right edge |
| VREG | metal3 track at y = 18.6 um | left edge to right edge |
| VDD | metal3 track at y = 9.0 um | left edge to right edge |
| VSS | metal3 track at y = 21.8 um | left edge to right edge |

![iref_mirror layout](doc/plots/iref_mirror_layout.png)

The column's benches simulate the four drawn cells as extracted (capacitance only), and the
trim DAC, the comparator, the readout's delay and gate cells and the wires between the readout's
cells as schematics with estimated wire loads. The extracted pixel tile carries its own stretch of
the column line, so the column has no separate wire estimate.

The calibrate bench and the plain benches read only rows 0 to 3, so they simulate
`column_lumped`, in which the other 60 rows are one off-pixel load. `pixel_rows` is the drawn
pixel's extracted devices and wiring with every device multiplied by the number of rows (`m`, and
`mult` so that the kit draws the mismatch of that many devices), and its row lines are driven by
one driver as strong as all of theirs. The frame bench keeps all 64 pixels.

The first-cut schematics were laid out from device lists by short placement scripts that are not
part of the project. The `.sch` files are the sources from here on and are edited in xschem.

Bench fixtures (photodiode currents, row drivers, the next stage's input, the imager's row decoder
and the logic wrapper for ngspice's d_cosim) are in `benches/fixtures/`. The regular parts of the
benches are typed out by `benches/generate.py` into `benches/generated/`, and the logic fixtures by
`benches/fixtures/control.py`.

## Model

`column_readout/model.py` is a model of one calibrated column. Its gain is the specification's
equation, Iout = sqrt(2K'(W/L)Iref) dV - (K'W/2L) dV^2, with K'(W/L) and Iref taken from MT in read
at its held reset level. The calibrated offset is what the nearest trim code leaves of the
column's offset at code 0. Column FPN after calibration adds the quantisation (LSB/sqrt 12), the
comparator's threshold spread, the trim step's error at the found code and row 0's pixel spread in
quadrature. Reset noise is kT/C on the photodiode node, and the shot noise of the photo and dark
charge and the dark current (doubling every 8 C from the corner's figure) complete it.

The model bench (`python3 -m column_readout.model_bench`, bench `model` in `signoff/column.toml`)
gives the model its parameters at each corner from block runs through signoff's header and
netlist, with the drawn cells extracted:

| deck | blocks | parameters |
|---|---|---|
| `benches/model/column_dark.sp` | the column | reset and read levels, offset at code 0, trim step |
| `benches/model/pixel_iv.sp` | pixel | reset current, MT's current against gate voltage, K'(W/L) by a square-law fit over the 250 mV swing |
| `benches/model/pixel_dark.sp` | pixel | photodiode node capacitance at 1 MHz, dark discharge over 32 us |
| `benches/model/pixel_reset.sp` | 32 pixels in one mismatch run | pixel spread of the reset-to-read error |
| `benches/model/readout_offsets.sp` | the readout, 5 mismatch seeds | comparator threshold and trim step error at S |

The transistors' figure comes from `benches/transfer.sp`, run by the model bench at the code that
the model finds, and `model_agreement` holds the model's Iout at a 125 mV swing within 3% of it.
`make model-records` runs the model bench at the four corners and prints the model's records
(transfer and linearity, noise against signal, dark signal from 0 to 70 C, FPN against the trim
step) from the parameter files that it leaves.

## Logic and flow

`verif/logic_tb.sv` is a self-checking testbench of `column_ctrl` with the imager's row decoder
and a behavioural column (`verif/column_model.sv`) that answers the comparator from a column
offset and the trial code. It sweeps 330 offsets, both ends of the trim range and beyond, and
offsets on either side of every decision threshold, and checks that the search holds the right
code by clock 20. It checks that the reset pass resets all 64 rows, times one whole frame through
the decoder (SEL, sample, RST, RSTMODE and the non-overlap), and tries comparator answers that
arrive just before and just after the deciding edge. `verif/reset_tb.sv` checks every output for
unknowns after reset, from power-up and mid-run. `python3 -m verif.logic` (bench `logic`) runs
both in Icarus and prints `failures` and `reset_unknowns`.

`flow/run_flow.py` (bench `flow`) puts `column_ctrl` through the stock OpenROAD flow on
sky130hd with `flow/config.mk` and `flow/column_ctrl.sdc`, repairing at the slow and fast
Liberty corners. It then times the routed block at each corner alone with its parasitics and a 5%
derate, and prints the worst setup and hold slack and the route's DRC count.

## Set-up and use

The project needs the `signoff` command, which is installed on the machine with the SKY130 kit,
ngspice, xschem, Icarus Verilog, Magic, KLayout and OpenROAD-flow-scripts. Only a run whose last line is SIGNOFF PASS is signed off.

```
make column      # the nominal column at tt: calibration, reset pass, a 64-row frame and four rows of the next
make test        # netlists, logic, the Python packages of requirements.txt and the measurement tests
make gds         # the drawn cells' GDS, from layout/*.tcl
make plots       # a PNG of each drawn cell in doc/plots/
make frame-mismatch  # the frame bench with ten mismatch samples at ss_hot and ff_hot, log in build/
make crossings   # each block's shortest bench at the crossings of crossings/column.toml
make noise-terms # the noise bench's terms by device and by budget line (CORNER=tt by default)
make scene-change  # a row read while 16 overexposed rows go dark, at the four corners, log in build/
make logic       # the logic bench and the reset test in Icarus
make flow        # column_ctrl through the stock OpenROAD flow, in build/flow-work
make model-records  # the model bench at the four corners, then the model's records
```

`make column` runs the frame bench's nominal sample at tt, which calibrates the column, gives
every row its reset and reads a 64-row frame, and prints its figures after about 22 minutes on
one core (1289 s at commit 406a440, 2026-12-26, with one short run beside it).
`make frame-mismatch`, `make crossings`, `make scene-change` and `make model-records` run outside CI on two cores
(`JOBS=4` gives more), and their results are recorded in this file.

The logic must hold `rst_n` low for at least 3 us after VDD and IBIAS are up. The bias filters
charge through their bypass in that time, and the calibrate and frame benches release `rst_n`
at 3 us.

`.ci/run` installs the Python packages, runs `make test`, then `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`.

`.ci/run` runs the five configurations side by side. On a clean clone of commit 406a440 beside
`../shared` with an empty HOME (2026-12-26) it took 33 minutes on 8 cores and 160 minutes of CPU
(9591 s of user time and 54 s of system time, measured on the whole of `.ci/run`), of which
`signoff run` took 1998 s. The four cell configurations ended SIGNOFF PASS within about 5 minutes.
Signoff takes the column's runs in the order of its rows, so the frame's three runs at tt, about
20 minutes each on one thread, start after the 44 calibrate runs and set the length. On a 2-core
machine the same CPU would take at least 80 minutes, an estimate that no run has checked. The
design notes (CI over its aim) give the CPU of each bench before and after the trim DAC's units
became one device each and the rows that a bench never reads became one off-pixel load.

## Documents

- `doc/design_review.rst`: the faults found in the plan before any circuit was built, with their
  fixes and the runs that cover them.
- `doc/datasheet.rst`: the datasheet, with its plots made by `doc/plot_datasheet.py` from a
  signoff run's spec folder (`make datasheet-plots`).
- `doc/design_notes.rst`: every design failure met so far, with its cause and fix.
- References, cited by title: *Capture and readout circuits for a CMOS image sensor pixel with
  current-mode output* (master's dissertation, in Portuguese), section 5.2.3 for the photodiode
  dark current, and *Simulation of a global-shutter CMOS APS in 0.13 um technology* (in
  Portuguese).
