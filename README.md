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

Figures from the CI run of 2026-12-24 on commit 14b2b70 (`.ci/run` on a clean clone, `signoff run
signoff/column.toml`, verdict SIGNOFF OPEN). Where a row has mismatch samples, the worst sample of
the corner is given.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| settling, dark to full scale | at most 100 ns | 40.7 | 42.2 | 50.9 | 37.8 | met |
| settling, stretch | at most 50 ns | 40.7 | 42.2 | 50.9 | 37.8 | missed at ss_hot (stretch, gates nothing) |
| cal_clocks | at most 20 clocks | 18 | 18 | 18 | 18 | met |
| dark_offset, 10 samples | at most 100 nA | 45.2 | 33.4 | 37.8 | 51.0 | met |
| offset_before_trim | printed, nA | 4.7 | -111.8 | -192.9 | 14.7 | printed |
| trim_range | at least 600 nA | 969 | 925 | 928 | 1010 | met |
| full_scale | at least 4.0 uA | 4.43 | 4.35 | 4.21 | 4.46 | met |
| noise | at most 1000 uV rms | 3973 | 3505 | 2331 | 3865 | missed, pending |
| power | at most 180 uW, tt | 66.2 | | | | met |
| function_corners | at least 4.0 uA | 4.43 | 4.38 | 4.19 | 4.50 | met |
| function_frame, 3 samples | at most 100 nA, tt | 60.0 | | | | met |
| loop_stability | at least 60 deg | 68.0 | 69.2 | 72.0 | 63.9 | met |
| dim_after_dark (project row) | at most 100 ns | 98.8 | 123.7 | 134.7 | 76.1 | missed at ss corners, pending |
| model_agreement, fpn_stretch | | | | | | model not built yet |
| logic_bench, logic_reset | | | | | | RTL bench not built yet |
| flow_setup_slack, flow_hold_slack, flow_violations | | | | | | flow not built yet |

The noise row misses at full scale (dark alone is 382 to 475 uV in the same run); the reason and
three recorded attempts are in `doc/design_notes.rst`. The project row dim_after_dark (review case
C3) reads a dim row into the next stage's diode after dark rows that push 100 nA into IOUT; it
settles to 0.5% of its final value too slowly at the slow corners (`doc/design_notes.rst`, dim row
after dark rows). The whole column with its logic reads a
64-row frame at tt with its worst dark row at 60.0 nA; its low-light rows average 2.69 to 2.90 uA
and its full-scale rows read 4.35 uA or more over the three samples (printed by the frame bench).
The calibrate bench's full-scale row has a fixed exposure, so its gate swing is 249 mV at tt but
218 to 225 mV at the slow corners and 283 mV at ff_hot (printed as `fs_swing_mv`). At the slow
corners function_corners is therefore read below the 250 mV swing, on the safe side; at ff_hot it
is read above it, and the transfer bench, at exactly 250 mV, gives 4.46 uA there.

Every figure above comes from the schematic (first-cut transistors, estimated wire loads), not from
an extracted layout. Rows still missed, cells not drawn and faults not yet planted are listed in
`signoff/pending`, each with its reason.

## Blocks

| block | kind | file |
|---|---|---|
| pixel | xschem leaf cell | `xschem/pixel.sch` |
| iref_mirror | xschem leaf cell | `xschem/iref_mirror.sch` |
| conveyor | xschem leaf cell | `xschem/conveyor.sch` |
| subtractor | xschem leaf cell | `xschem/subtractor.sch` |
| trim_dac | xschem leaf cell | `xschem/trim_dac.sch` |
| comparator | xschem leaf cell | `xschem/comparator.sch` |
| readout | hand-written SPICE | `spice/readout.spice` |
| pixel_column | SPICE typed out by `spice/pixel_column.py` | `spice/pixel_column.spice` |
| column | hand-written SPICE | `spice/column.spice` |
| column_ctrl | SystemVerilog | `rtl/column_ctrl.sv` |

The first-cut schematics were laid out from device lists by short placement scripts that are not
part of the project. The `.sch` files are the sources from here on and are edited in xschem.

Bench fixtures (photodiode currents, row drivers, the next stage's input, the imager's row decoder
and the logic wrapper for ngspice's d_cosim) are in `benches/fixtures/`. The regular parts of the
benches are typed out by `benches/generate.py` into `benches/generated/`, and the logic fixtures by
`benches/fixtures/control.py`.

## Set-up and use

The project needs the `signoff` command, which is installed on the machine with the SKY130 kit,
ngspice, xschem and Icarus Verilog. Only a run whose last line is SIGNOFF PASS is signed off.

```
make column      # the whole column at tt: calibration, reset pass and a 64-row frame, figures printed
make test        # netlists, logic, the Python packages of requirements.txt and the measurement tests
```

`.ci/run` installs the Python packages, runs `make test`, then `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`.

`.ci/run` on a clean clone of commit 14b2b70 with an empty HOME took 24 minutes on 8 cores
(1458 s, of which `signoff run` 1454 s; the three frame runs in parallel set the length). An
earlier run of commit 9da0a14, while other simulations shared the cores, took 37 minutes. The plan
aims at 30 minutes and the limit is 100.

## Documents

- `doc/design_review.rst`: the faults found in the plan before any circuit was built, with their
  fixes and the runs that cover them.
- `doc/design_notes.rst`: every design failure met so far, with its cause and fix.
- References, cited by title: *Capture and readout circuits for a CMOS image sensor pixel with
  current-mode output* (master's dissertation, in Portuguese), section 5.2.3 for the photodiode
  dark current, and *Simulation of a global-shutter CMOS APS in 0.13 um technology* (in
  Portuguese).
