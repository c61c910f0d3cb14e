# Self-calibrating current-mode column readout

This IP is one column of a 64-row machine-vision imager on SKY130 at 1.8 V. Each pixel's
transconductor is reset as a diode carrying a reference current, and on read the column outputs
the drop of that current as a microamp current (Iout) to a current-domain compression stage. The
pixel's threshold cancels in this differential accumulation. A 6-bit trim DAC at the summing node,
set at start-up by a successive-approximation search with the pixel held dark, removes the
column's own offset. A common-gate device between the summing node S and IOUT takes the next
stage's voltage swing, so that the output current does not depend on where the next stage sits.

```
 IBIAS ─► iref_mirror ─ VBP VBPC VBN VBNC VCG VCLP VCM VREG ─────────────────────┐
                                                                                 │
  VDD ── MP_in ══ gate line GP ══ MP_out ── VDD             subtractor           │
          │  reset: GP to VBP (7 uA source)  │                                   │
          │  read:  GP to X (mirror diode)   S ── trim_dac (D5..D0)              │
          X                                  │ ── I_sub sink                     │
          │                                  │ ── MCL clamp (gate VCLP) ─► CLAMP │
   conveyor: MC, amplifier holds COL at VREG ├── CAL ── comparator ─► DOUT       │
          │  RSTMODE: regulation off, MC on  └── MCG (gate VCG, off in CAL) ─► IOUT ─► next stage
         COL ── I_col keep-alive sink                                            │
          │                                                                      │
   64 x pixel: COL ─MS(SEL)─ MT(gate PD) ─ VSS ;  PD ─MR(RST)─ COL ;  PD junction
```

`column_ctrl` runs the start-up calibration, a reset pass that gives every row its own reset, and
then the row sequence (five 100 ns clocks a row, Iout valid 100 ns after row select).

## Results

Figures from the CI run of commit 85bb60d (`.ci/run` on a clean clone beside `../shared` with an
empty HOME, 2026-12-27, 1 hour 19 minutes on 8 cores and 405 minutes of CPU). The column's
benches simulate the four drawn cells as extracted and the trim DAC, the comparator and the
readout's gates as schematics, so signoff's own table marks each row "on the schematic" and its
note names those blocks. Where a row has mismatch samples, the worst sample of the corner is
given. The column ended SIGNOFF OPEN, with only the rows of `signoff/pending` failing, the four
cells SIGNOFF PASS, and `.ci/run` exited 0. The next commit keeps reltol 1e-4 in the model's
`pixel_reset` deck as well, which moves only fpn_stretch; that row gives its model bench run.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| settling, dark to full scale, against the row's value after a 3 us hold | at most 100 ns | 56.5 | 61.9 | 70.8 | 60.6 | met |
| settling, stretch | at most 50 ns | 56.5 | 61.9 | 70.8 | 60.6 | missed (stretch, gates nothing), pending |
| cal_clocks | at most 20 clocks | 18 | 18 | 18 | 18 | met |
| dark_offset, 10 samples | at most 100 nA | 78.7 | 73.4 | 75.5 | 90.6 | met |
| offset_before_trim | printed, nA | 171.6 | -195.6 | -196.8 | 343.4 | printed |
| trim_range | at least 600 nA | 1190 | 1212 | 1176 | 1168 | met |
| full_scale | at least 4.0 uA | 5.21 | 5.03 | 4.56 | 5.23 | met |
| noise, gate 250 mV below its level in reset, short of a full-scale discharge by the reset's step; IBIAS from a noiseless source | at most 1000 uV rms | 662 | 594 | 619 | 733 | met |
| power | at most 180 uW, tt | 84.5 | | | | met |
| model_agreement, model against transistors | at most 3% | 0.14 | 0.85 | 1.87 | 0.21 | met |
| fpn_stretch, model, from `signoff sim signoff/column.toml model` at the commit after 85bb60d | at most 0.7% of full scale | 0.37 | 0.44 | 0.45 | 0.41 | met (stretch) |
| function_corners | at least 4.0 uA | 5.02 | 5.24 | 4.76 | 4.89 | met |
| function_frame, 3 samples | at most 100 nA, tt | 61.0 | | | | met |
| loop_stability | at least 60 deg | 72.7 | 76.1 | 76.2 | 71.2 | met |
| logic_bench, failures | 0 | 0 | | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | | met |
| flow_setup_slack | at least 0 ns | 3.59 | | | | met |
| flow_hold_slack | at least 0 ns | 0.24 | | | | met |
| flow_violations | 0 | 0 | | | | met |
| noise_dark, IBIAS from a noiseless source (project row) | at most 1000 uV rms | 360 | 344 | 456 | 390 | met |
| dark_spread, mean and 3 sigma of 10 samples (project row) | within 100 nA | 97.8 | 99.1 | 114.8 | 105.0 | missed at ss_hot and ff_hot, pending |
| dim_after_dark (project row) | at most 100 ns | 102.0 | 144.8 | 144.6 | 95.8 | missed at tt, ss_cold and ss_hot, pending |
| output_excursion (project row) | at most 1 uA | 0.28 | 0.47 | 0.39 | 0.29 | met |
| headroom_margin (project row) | at least 50 mV | -6.8 | 45.9 | 21.5 | -184.9 | missed at every corner, pending |
| output_shift (project row) | at most 3 nA | 0.35 | 0.48 | 0.48 | 0.46 | met |
| reset_loop_stability (project row) | at least 60 deg | 88.3 | 63.2 | 72.6 | 89.8 | met |
| clipped_dark_reads, 10 samples (project row) | 0 | 0 | 0 | 0 | 0 | met |
| clipped_frame_reads, 3 samples (project row) | 0, tt | 0 | | | | met |

The settling row judges the full-scale row against its value at the end of a 3 us hold with no
reset, less the gate's own droop, and Iout was within 0.13% of that value 100 ns after row select
at every corner. No calibrate or frame read was clipped, but the pedestal comes close to zero in
a few samples at the slow corners: the least dark read was 3.4 nA at ss_cold and 2.7 nA at
ss_hot. The dark_spread figures are the outer end of the mean plus or minus three sigma of the ten
samples' dark rows. The frame's worst dark row reads 46.7 to 61.0 nA over the three samples, and the mean dark row
after a full-scale row lies 0.3 to 4.8 nA below that of the next frame's dark rows that follow no
bright row. The noise figures take IBIAS from a noiseless source, and the
noise of the IBIAS source adds to them. They take the next stage's own diode out (design notes,
noise with less degeneration). The three planted faults were caught, and the lock check passed in
all five configurations.

The missed project rows, the stretch row and the other open items (full scale with IBIAS 10% low,
the planted matching fault, CI's CPU, the calibration over thirty samples of an earlier commit)
are listed in `signoff/pending` with their attempts, and the design notes give their causes. The
logic bench also prints two departures of the start-up timing from the plan, apart from its
failures, listed there too.

### Drawn cells

Each drawn cell has its own configuration, in which DRC (KLayout deck and Magic) and LVS pass and
its one row is simulated on its extracted netlist at the four corners (same CI run).

| cell | size | row | limit | extracted, worst to best | verdict |
|---|---|---|---|---|---|
| pixel | 10.0 x 10.0 um | settling | at most 100 ns | 63.4 (ss_hot) to 48.6 ns | SIGNOFF PASS |
| conveyor | 20.4 x 31.2 um | loop_stability | at least 60 deg | 70.7 (ff_hot) to 76.2 deg | SIGNOFF PASS |
| iref_mirror | 95.1 x 129.7 um | full_scale | at least 4.0 uA | 4.73 (ss_hot) to 5.54 uA | SIGNOFF PASS |
| subtractor | 28.5 x 19.5 um | settling | at most 100 ns | 65.4 (ss_hot) to 51.2 ns | SIGNOFF PASS |

The cell configurations simulate the drawn pixel beside their own cell, so the column line's
capacitance is in every cell's run, and the other cells as schematics. The four layout scripts
share their drawing primitives in `layout/common.tcl`. The records outside CI are in
`doc/records.rst`.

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
writes the extracted netlist to `build/extracted/CELL.spice`. The couplings and wiring loads
quoted below are read from these netlists of the present scripts (Magic, capacitance only).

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

The conveyor is 20.4 um wide and 31.19 um tall. The keep-alive resistor RK lies between the two
VSS rails in the lower part as a snake of 13 fingers of 8.82 um (112 um as Magic extracts it,
bends included). The 9 um x 9 um MIM capacitor CA lies to its left and partly over it, with its
bottom plate on VSS. Five transistor rows sit above the upper VSS rail. From the bottom they hold
MT, MB and MK, then the input pair with MC, the followers with MRS and MBY, the load mirror and,
under the VDD rail, the source mirror. MK (W = 3 um, L = 2 um) is wider than its row, so it hangs
2 um below it with its gate contact in line with the others.

The input pair, the followers and the load mirror each lie on one diffusion, in the orders
MIC MIR MIR MIC, MFC MFR MFR MFC and MLC MLR MLR MLC, with dummy fingers at both ends. The
follower and load rows have two dummies at each end, and the input row has one because MC shares
it. A dummy's gate is strapped in li to the outer contact of its row, so its drain, gate and
source are one net (A, or LC in the follower row) and LVS drops it. The source mirror is
MSC MSR, MPB MPB and MSR MSC on three diffusions, with a single dummy tied to VDD at each end. The
two tail contacts of the input pair are joined to MT on a metal1 track below the row.

The lines between the rows are metal1 tracks across the full width. Above the bias row lie VBT,
VBN and a VSS track that keeps the bias lines apart from the T and COL track over it. Above the
follower row and its short COL track lie VREG, a VDD track, RSTMODE_B, RSTMODE and a second VDD
track under the A track of the load row. MRS and MBY share one RSTMODE_B stub, because each stub
crosses VREG. MK, MC and MBY are stacked at the right edge, so COL and X stay in short metal2 runs
below the RSTMODE lines. In the extracted netlist VREG couples 0.074 fF to RSTMODE_B.

| port | layer | runs |
|---|---|---|
| COL | metal2 | from MK up to the follower gates, inside the cell |
| X | metal2 | from MC up to MBY, inside the cell |
| RSTMODE | metal1 | left edge to right edge, with no device on it |
| RSTMODE_B | metal1 | left edge to right edge |
| VBN | metal1 | left edge to right edge |
| VBT | metal1 | left edge to right edge |
| VREG | metal1 | left edge to right edge |
| VDD | metal1 | left edge to right edge, along the top, above VREG and above RSTMODE |
| VSS | metal1 | left edge to right edge, along the bottom, above the resistor and above VBN |

![conveyor layout](doc/plots/conveyor_layout.png)

The subtractor is 28.53 um wide and 19.51 um tall. The PMOS mirror fills two rows in the n-well
at the top. Each of its 14 units (W = 0.5 um, L = 1.5 um) is on a separate diffusion with the
drain on the left, so the current runs the same way in all. The upper row is BABAABAB and the
lower row, offset by half a pitch, ABBDAAB (A for MPIN, B for MPOUT, D a dummy tied to VDD), with
a dummy at each end of both rows. Each device has four units in the upper row and three in the
lower, and both centroids lie at x = 12.225 um, y = 16.807 um. A unit takes its gate contact on a
narrow poly neck 0.675 um off its diffusion. MPIN's contacts reach GP_IN rails above the upper row
and below the lower row, and MPOUT's reach one GP_OUT rail between the rows. The extracted wiring
adds 15 fF to GP_IN and 6.8 fF to GP_OUT, 1.27 fF of it between the two.

The cascodes lie below the NI and NO buses, each a single row of 14 fingers with a gate contact
on every finger: MPOUTC (drain S) on the left and MPINC (drain X) on the right. X runs at the
cascode level over the right half only and S one level lower in the NMOS band, with a VSS
substrate-tap strip between them, so S couples 0.036 fF to X. The clamp MCL sits at the left end
of S in a separate n-well, whose n-tap is strapped to S. Every tap is strapped with licon, mcon
and metal1 to VDD, VSS or S.

The sinks fill the lower half. MSUBC and MSUB are each two rows of 10 fingers, gate on gate, with
one poly contact per finger between the rows and a dummy finger at each end of each row, tied in
li to NS (MSUBC) or NRS (MSUB). RSUB lies between the two sinks as two 8.85 um bars in series
inside a guard ring tied to VSS. The common-gate device MCG, 6 fingers of W = 4 um, L = 0.5 um,
stands to the right of MSUBC. Its S stripes rise to the S bus in metal1, and its IOUT stripes
drop in metal2 to the IOUT line below it.

The switches stand in a column at the right edge, each transmission gate with its N and P side
by side. From the top they join GP_IN to GP_OUT (MGJN, MGJP), to VBP (MGBN, MGBP) and to X (MGXN,
MGXP), and S to CIN (MCINN, MCINP). Below them MCGN and MCGP connect the gate of MCG to VCG, and
MCGOFF on their left pulls it to VSS while CAL is asserted. GP_IN and S reach the switches in
metal2 down one spine on their left, and the switch controls leave in metal3 towards the right
edge, so no control line crosses GP_IN, GP_OUT or S. CAL and CAL_B reach both of their rows in
metal4.

| port | layer | runs |
|---|---|---|
| X | metal1 | from the MPINC drains to the TO_X switch, inside the cell |
| S | metal1, and metal2 | from the MPOUTC drains to the spine, and down the spine to the CIN switch, inside the cell |
| IOUT | metal2 | under MCG, inside the cell |
| VBPC | metal1 | along the gates of both cascodes, inside the cell |
| VBN, VBNC | metal1 | between the rows of MSUB and of MSUBC, inside the cell |
| CLAMP, VCLP | metal1 | left edge to MCL |
| VDD | metal1 | left edge to right edge, along the top |
| VSS | metal1 | left edge to right edge, along the bottom and below RSUB, and from the left edge between S and X |
| CIN, VBP, VCG | metal2 | switch column to the right edge |
| CAL, CAL_B, TO_VBP, TO_VBP_B, TO_X, TO_X_B, TO_J, TO_J_B | metal3 | switch column to the right edge |

![subtractor layout](doc/plots/subtractor_layout.png)

The bias cell, iref_mirror, is 95.05 um wide and 129.69 um tall. Its transistors stand in rows
along the bottom edge above a VSS rail with a substrate tap: the bypass switches with their
inverter on the left, the PMOS mirror in the middle and the NMOS lines on the right. The devices
that set VCM and VCLP lie in a band over the mirror. A channel of 21 metal3 tracks runs above them
from edge to edge. Device terminals rise to it on metal2, and the resistor heads come down to it
on metal4. The ten resistors are snakes of the kit's generator in one block above the channel, and
fifteen 16 um x 16 um MIM units stand in three rows of five on top: five for CFN, five for CFC,
two for CCG and one each for CFP, CFV and CVM. The units of a net touch, so their plates join
without a strap over another net's unit. Each top plate of the bottom row comes down on metal4 to
its track, and each bottom plate on metal3 to the VSS track at the top of the channel. CCG's
units reach the VCG track on a metal4 lane in the gap beside CVM.

From the bottom the tracks are VDD, BYPASS_B, BYPASS, VDD, VCM, VCLP, VCG, VBT, NSR, IBIAS, VBP,
VREG_R, VBPC_R, VBNC_R, VBN_R, VSS, VREG, VBPC, VBNC, VBN and VSS. The inner VSS track separates
the filtered lines from the raw and switching lines, and the inner VDD track keeps BYPASS and
BYPASS_B away from VCM, VCLP and VCG, because a tile of columns shares this bias. BYPASS and
BYPASS_B stop at x = 3.5 um, next to the inverter. In the extracted netlist each filtered line
couples 1.9 fF to 2.2 fF in all to the unfiltered and switching lines, 0.35 fF to 0.62 fF of it
to its raw line, and VREG couples 0.18 fF to VBN_R.

Each filter has a transmission gate (MBYNN and MBYNP for VBN, then VBNC, VBPC and VREG) in a
separate column, with the raw line on a riser at one side and the filtered line at the other.
Alternate columns are mirrored, so that neighbouring risers carry the same kind of line, and a
VSS riser runs up the middle of each column.

The PMOS mirror is one row of sixteen single-finger units, four MPN, then MPR MPV MPR MPT MPR MPR
MPV MPR, then four MPN, with a dummy at each end. The MPR fingers are 0.45 um wide and all others 0.5 um, and the
narrower ones sit lower so that every gate contact lands on the one VBP gate line. The cascodes
stand in the row above their units, MPRC as two 0.5 um fingers in each MPR column and MPVC and
MPTC as one. MPN has no cascode, and its drains join on a metal2 line between the rows that rises
to VCG. The MPR and MPV units likewise share their middle node on a metal2 line. The bottom NMOS
row holds MNT between two dummies. Above it the lvt reference MNR stands in four rows of six
columns, each finger under its MNRC and each row between two lvt dummies, and the rows share NNR
on a metal2 strap down the middle of the block. A dummy has all its terminals on its rail (VDD or
VSS), so LVS drops it.

The band over the mirror holds MCLR as two rows of 11 fingers in a separate n-well, tapped to
VCM, with its drains strapped to its gate line in li. It rises to VCLP at its left end, where the
mirror below has no riser. MCMR stands to its right with its drains on a bar that the mirror's
VDD riser crosses and contacts. Further right are MPVS in an n-well on VDD, then MNVD and MNV,
whose sources share a bar to the right VSS riser. The tap rail over the band is VCM over MCLR and
MCMR, whose sources it takes, VDD over MPVS and VSS at the right end. A substrate tap under MCMR
rises to the VSS shield track, since the VSS rail at the bottom edge is too far away for the
latch-up rule.

The filter resistors RFN, RFC, RFP and RFV alternate in direction, so that like ends of
neighbours face each other. CFN, CFC, CFP and CFV hold VBN, VBNC, VBPC and VREG, CCG holds VCG
and CVM holds VCM. Because Magic extracts a snake resistor 4.16 um shorter than the sum of its fingers and
0.13 um longer at each bend, the script sets the finger length from the schematic's L, and the
extracted lengths agree with it to 0.1%.

| port | layer | runs |
|---|---|---|
| IBIAS | metal3 track at y = 34.35 um | left edge to right edge |
| BYPASS | metal3 track at y = 28.75 um | left edge to x = 3.5 um |
| VBP | metal3 track at y = 35.15 um | left edge to right edge |
| VBPC | metal3 track at y = 40.75 um | left edge to right edge |
| VBN | metal3 track at y = 42.35 um | left edge to right edge |
| VBNC | metal3 track at y = 41.55 um | left edge to right edge |
| VBT | metal3 track at y = 32.75 um | left edge to right edge |
| VCM | metal3 track at y = 30.35 um | left edge to right edge |
| VCG | metal3 track at y = 31.95 um | left edge to right edge |
| VCLP | metal3 track at y = 31.15 um | left edge to right edge |
| VREG | metal3 track at y = 39.95 um | left edge to right edge |
| VDD | metal3 tracks at y = 27.15 um and 29.55 um | left edge to right edge |
| VSS | metal3 tracks at y = 39.15 um and 43.15 um | left edge to right edge |

![iref_mirror layout](doc/plots/iref_mirror_layout.png)

The column's benches simulate the four drawn cells as extracted (capacitance only), and the
trim DAC, the comparator, the readout's delay and gate cells and the wires between the readout's
cells as schematics with estimated wire loads. The extracted pixel tile carries its own stretch of
the column line, so the column has no separate wire estimate.

The calibrate bench and the plain benches read only rows 0 to 3, so they simulate
`column_lumped`, in which the other 60 rows are one off-pixel load. The loop bench builds a
readout around the same rows (`pixel_column_lumped`), and the headroom bench holds a single pixel.
`pixel_rows` is the drawn pixel's extracted devices and wiring with every device multiplied by the
number of rows (`m`, and `mult` so that the kit draws the mismatch of that many devices), and its
row lines are driven by one driver as strong as all of theirs. The frame bench and the
scene-change study keep all 64 pixels.

The first-cut schematics were laid out from device lists by short placement scripts that are not
part of the project. The `.sch` files are the sources from here on and are edited in xschem.

Bench fixtures (photodiode currents, row drivers, the next stage's input and the imager's row
decoder) are in `benches/fixtures/`. The regular parts of the benches are typed out by
`benches/generate.py` into `benches/generated/`, and the logic fixtures by
`benches/fixtures/control.py`: the calibrate and frame benches run `rtl/column_ctrl.sv` as
ngspice's XSPICE gates and flip-flops, which Yosys synthesises (`benches/fixtures/logic_gates.py`),
and the row decoder as XSPICE gates. The benches run at SPICE's default tolerances, reltol 1e-3
and a truncation-error factor of 7 (`xtrtol=7` where the gates are present).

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
offset and the trial code. It sweeps 330 offsets and twelve cases at and beyond both ends of the trim range, where it checks
`out_of_range`, and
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
make calibrate-30  # the calibrate bench with thirty samples of its own seeds at ss_cold and ff_hot, log in build/
make frame-mismatch  # the frame bench with ten mismatch samples at ss_hot and ff_hot, log in build/
make crossings   # each block's shortest bench at the crossings of crossings/column.toml
make noise-terms # the noise bench's terms by device and by budget line (CORNER=tt by default)
make scene-change  # a row read while 16 overexposed rows go dark, at the four corners, log in build/
make logic       # the logic bench and the reset test in Icarus
make flow        # column_ctrl through the stock OpenROAD flow, in build/flow-work
make model-records  # the model bench at the four corners, then the model's records
```

`make column` runs the frame bench's nominal sample at tt, which calibrates the column, gives
every row its reset and reads a 64-row frame, and prints its figures after about 50 minutes on
one core (each of the frame's three runs took 2831 to 3074 s in the CI run of commit 85bb60d,
side by side).
`make calibrate-30`, `make frame-mismatch`, `make crossings`, `make scene-change` and `make model-records` run
outside CI on two cores (`JOBS=4` gives more), and their results are recorded in `doc/records.rst`.

The logic must hold `rst_n` low for at least 3 us after VDD and IBIAS are up. The bias filters
charge through their bypass in that time, and the calibrate and frame benches release `rst_n`
at 3 us.

`.ci/run` installs the Python packages, runs `make test`, then `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`.

`.ci/run` runs the five configurations side by side. On a clean clone of commit 85bb60d beside
`../shared` with an empty HOME (2026-12-27) it took 1 hour 19 minutes on 8 cores and 405 minutes
of CPU (24285 s of user time and 121 s of system time, measured on the whole of `.ci/run`), of
which `signoff run` of the column took 4693 s. The four cell configurations ended SIGNOFF PASS
well before the column. Signoff takes the column's runs in the order of its rows, so the frame's
three runs at tt, 47 to 51 minutes each on one thread, start about 25 minutes in, after the 44
calibrate runs, and set the length. The machine of that run is about three times slower than
that of the CI run of commit 406a440: one calibrate run of that commit took 246 s of CPU on it,
against 82 s (design notes, CI over its 120 minutes on a slower machine). The CPU is over the 200 minutes that the work allows, which `signoff/pending`
lists; on a 2-core machine of that speed the run would take about three and a half hours, an
estimate that no run has checked.

## Documents

- `doc/design_review.rst`: the faults found in the plan before any circuit was built, with their
  fixes and the runs that cover them.
- `doc/datasheet.rst`: the datasheet, with its plots made by `doc/plot_datasheet.py` from a
  signoff run's spec folder (`make datasheet-plots`).
- `doc/design_notes.rst`: every design failure met so far, with its cause and fix.
- `doc/records.rst`: the runs outside CI (crossings, mismatch sweeps, the model's records).
- References, cited by title: *Capture and readout circuits for a CMOS image sensor pixel with
  current-mode output* (master's dissertation, in Portuguese), section 5.2.3 for the photodiode
  dark current, and *Simulation of a global-shutter CMOS APS in 0.13 um technology* (in
  Portuguese).
