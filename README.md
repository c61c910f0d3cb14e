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

RESULTS_TABLE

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

CI_TIME

## Documents

- `doc/design_review.rst`: the faults found in the plan before any circuit was built, with their
  fixes and the runs that cover them.
- `doc/design_notes.rst`: every design failure met so far, with its cause and fix.
- References, cited by title: *Capture and readout circuits for a CMOS image sensor pixel with
  current-mode output* (master's dissertation, in Portuguese), section 5.2.3 for the photodiode
  dark current, and *Simulation of a global-shutter CMOS APS in 0.13 um technology* (in
  Portuguese).
