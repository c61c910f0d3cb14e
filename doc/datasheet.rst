Column readout datasheet
========================

The IP is one column of a 64-row machine-vision imager on SKY130 at 1.8 V, with its readout. Each
pixel's transconductor (MT) is reset as a diode that carries the column's reference current, so
its threshold cancels, and on read the column sinks the drop of that current as a microamp
current (Iout) from the next stage, a current-domain compression stage. A common-gate device
(MCG) between the summing node S and IOUT takes the next stage's voltage swing, so Iout does not
depend on where the next stage's input sits. A 6-bit trim DAC at S, set at start-up by a
successive-approximation search on a dark pixel, removes the column's own offset. The column
needs a 5 uA bias current and a 10 MHz clock, and its logic, ``column_ctrl``, sequences the
calibration, a reset pass and the rows.

.. code-block:: text

    IBIAS ─► iref_mirror ─ VBP VBPC VBN VBNC VCG VCLP VCM VREG ─────────────────────────────┐
                                                                                            │
     VDD ── MP_in ══ gate line GP ══ MP_out ── VDD          subtractor                      │
             │  reset: GP to VBP                 │                                          │
             │  read:  GP to X (mirror diode)    S ── trim_dac (D5..D0)                     │
             X                                   │ ── I_sub sink                            │
             │                                   │ ── MCL clamp (gate VCLP) ─► CLAMP        │
      conveyor: MC, amplifier holds COL at VREG  ├── CAL ── comparator (VCM) ─► DOUT        │
             │  RSTMODE: regulation off, MC on   └── MCG (gate VCG) ─► IOUT ─► next stage   │
            COL ── I_col keep-alive sink                                                    │
             │                                                                              │
      64 x pixel: COL ─MS(SEL)─ MT(gate PD) ─ VSS,  PD ─MR(RST)─ COL,  PD junction

On read, Iout = sqrt(2K'(W/L)Iref)·dV - (K'W/2L)·dV^2, where dV is the photodiode's discharge of
MT's gate since its reset. Full scale is a 250 mV swing.

MCG is an nfet_01v8_lvt of 24/0.5 um. Its gate bias VCG comes from the bias cell, one resistor
drop above the NMOS cascode bias VBNC, where MPN feeds it without a cascode, and a 1 pF capacitor
holds it. The step of S at a full-scale read couples into VCG and VBNC. To keep it off VBN, the
sinks' gate line, the NMOS reference is a low-impedance branch (MPN of 8 units, MNR and MNRC of 24)
and VBN and VBNC have 2.6 pF filter capacitors. While CAL is high the gate of MCG is grounded, so
the next stage adds nothing to the comparator's input CIN. The
comparator's reference VCM is a replica of S at a dark read (MCMR, a scaled copy of MCG biased at
about 70 nA), so the search decides with S where a dark read puts it. S sits low under MCG at a
full-scale read, and the sinks on S are therefore 1/2 um units with only 0.15 V across their
resistors.

A row that pushes current into S turns MCG off. The clamp MCL (a PMOS of 0.42/2 um in its own
well on S, its gate at VCLP from a replica in the bias cell) then takes that current to the CLAMP
pin and keeps S from running up to the mirror's edge. Such a row reaches the next stage as no
current and reads black.

Pins
----

The analog column (``column`` in ``spice/column.spice``):

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IBIAS
     - bias
     - 5 uA drawn out of the pin
   * - BYPASS
     - input
     - shorts the bias filters while high (``bias_bypass``)
   * - IOUT
     - output
     - Iout, sunk from the next stage's diode input
   * - CLAMP
     - output
     - return of the clamp on S, which takes the current of a row that pushes current. Tied to
       VSS in use, and read beside IOUT by the benches.
   * - CK
     - input
     - 10 MHz clock of the comparator
   * - CAL
     - input
     - steers S to the comparator and grounds the gate of MCG during calibration
   * - RSTMODE
     - input
     - reset mode of the readout
   * - D5 to D0
     - input
     - trim code, two's complement
   * - DOUT
     - output
     - comparator decision, 1 when the trial code is too high
   * - SEL0 to SEL63, RST0 to RST63
     - input
     - row select and row reset lines from the imager's row driver
   * - PD0 to PD63
     - analog
     - photodiode nodes, where the benches attach their photocurrents

The logic (``column_ctrl`` in ``rtl/column_ctrl.sv``), whose outputs reach the column through the
kit's ``sky130_fd_sc_hd__buf_2``:

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - 10 MHz
   * - rst_n
     - input
     - asynchronous reset, low for at least 3 us after VDD and IBIAS are up. The dark offset
       figures hold at the supply and temperature at which the calibration ran. A change of supply
       or temperature after it moves the dark level by more than the specification's dark offset
       limit, so the calibration must be run again by pulsing rst_n.
   * - comp
     - input
     - DOUT
   * - trim[5:0]
     - output
     - D5 to D0
   * - cal, rstmode, bias_bypass
     - output
     - CAL, RSTMODE, BYPASS
   * - row_sel, row_rst, row_all, row_addr[5:0]
     - output
     - to the imager's row decoder
   * - sample
     - output
     - Iout valid for the next stage
   * - done
     - output
     - calibration and reset pass finished
   * - out_of_range
     - output
     - raised with done when the search ends on code -32 or +31

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
     - unit
   * - supply
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - IBIAS
     - 4.5
     - 5.0
     -
     - uA
   * - clock
     -
     - 10
     -
     - MHz
   * - IOUT, below VDD
     - 0.20
     -
     - 0.93
     - V

IOUT follows the next stage's diode from its voltage at 10 nA to its voltage at the full-scale
current. The headroom bench finds that range at each corner, and the limits above are its ends at
ff_hot and ss_cold.

A row takes five clocks. SEL rises at t0, Iout is valid from t0 + 100 ns, when ``sample`` rises,
RST and RSTMODE rise at t0 + 150 ns, RST falls slowly from t0 + 350 ns and RSTMODE at t0 + 400
ns, and SEL falls at t0 + 500 ns. A frame of 64 rows takes 32 us, which is also the exposure.
After ``rst_n`` rises, the calibration ends at clock 18 and the reset pass gives every row its own
reset before the first frame.

Electrical characteristics
--------------------------

The figures come from the CI run of commit e871f58 unless the source names a record. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ss_hot (ss, 1.62 V, 70 C) and ff_hot (ff,
1.98 V, 70 C), with the passives high at ss and low at ff. The typical figure is the one at tt.
The benches load IOUT with the next stage's diode and read that diode's current, except the
headroom bench, which holds IOUT at each end of the diode's range.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - full-scale Iout
     - 250 mV swing
     - 4.56
     - 5.21
     - 5.23
     - uA
     - extracted, transfer
   * - full-scale read after calibration
     - column with its logic, the row swung 250 mV
     - 4.76
     - 5.02
     - 5.24
     - uA
     - extracted, calibrate
   * - full-scale Iout, IBIAS 10% low
     - 250 mV swing, ss_hot, record of commit d49690a
     - 4.15
     -
     -
     - uA
     - extracted, transfer (record)
   * - full-scale read after calibration, IBIAS 10% low
     - ss_hot, the row swung 250 mV, record of commit d49690a
     - 4.32
     -
     -
     - uA
     - extracted, calibrate (record)
   * - Iout at mid-swing
     - 125 mV swing, calibrated code
     - 2.77
     - 3.15
     - 3.20
     - uA
     - extracted, model bench
   * - model error at mid-swing
     - magnitude
     -
     - 0.13
     - 1.87
     - %
     - model against extracted
   * - transconductance at dark
     - sqrt(2K'(W/L)Iref)
     - 26.1
     - 29.9
     - 30.6
     - uS
     - model
   * - settling to 0.5%
     - dark to full-scale row, against its value after a 3 us hold
     - 56.5
     - 56.5
     - 70.9
     - ns
     - extracted, settle
   * - settling to 0.5%
     - full-scale to dark row
     - 52.1
     - 83.9
     - 83.9
     - ns
     - extracted, settle
   * - settling to 0.5%
     - dim row after dark rows at -100 nA
     - 96.1
     - 102.6
     - 144.6
     - ns
     - extracted, dim
   * - output excursion
     - beyond 0 to full scale, any instant
     - 0.28
     - 0.28
     - 0.47
     - uA
     - extracted, settle
   * - Iout shift
     - IOUT across the next stage's range, dark and full-scale reads
     - 0.35
     - 0.35
     - 0.48
     - nA
     - extracted, headroom
   * - headroom margin
     - least VDS - Vdsat in reset, dark and full-scale reads, IOUT at both ends of its range
     - -184.9
     - -6.8
     - 45.9
     - mV
     - extracted, headroom
   * - calibration
     - clocks from reset release to done
     - 18
     - 18
     - 18
     - clocks
     - extracted, calibrate
   * - offset before trim
     - dark row at code 0
     - -196.2
     - 171.7
     - 343.2
     - nA
     - extracted, trim
   * - trim step
     -
     - 37.7
     - 38.4
     - 39.1
     - nA
     - extracted, trim
   * - trim range
     - smaller end from code 0
     - 1168
     - 1190
     -
     - nA
     - extracted, trim
   * - dark offset after calibration
     - magnitude, worst of 10 samples
     -
     - 78.8
     - 90.8
     - nA
     - extracted, calibrate
   * - dark row after calibration
     - mean and 3 sigma of 10 samples
     - 4.7
     -
     - 114.8
     - nA
     - extracted, calibrate
   * - dark row in a frame
     - worst dark row of a 64-row frame, 3 samples, tt
     - 47.0
     -
     - 61.8
     - nA
     - extracted, frame
   * - tail of a full-scale row
     - mean dark row after a full-scale row less the next frame's, 3 samples, tt
     - -5.0
     -
     - -0.2
     - nA
     - extracted, frame
   * - clipped dark reads
     - S more than 100 mV above VCM or a read under 1 nA, 40 calibrate and 3 frame runs
     -
     - 0
     - 0
     - reads
     - extracted, calibrate and frame
   * - clamp current at a dark read
     - positive dark read, 10 samples a corner
     - 0.05
     -
     - 2.48
     - nA
     - extracted, calibrate
   * - column FPN after calibration
     - sigma
     - 0.37
     - 0.37
     - 0.45
     - % of full scale
     - model
   * - pixel spread of the dark error
     - sigma, 32 pixels of one run
     - 7.4
     - 7.4
     - 17.7
     - nA
     - extracted pixel, model bench
   * - readout noise at the gate
     - dark; IBIAS from a noiseless source; 1 kHz to 20 MHz
     - 344
     - 360
     - 456
     - uV rms
     - extracted, .noise estimate
   * - readout noise at the gate
     - full scale: gate 250 mV below its level in reset, short of a full-scale discharge by the
       reset's step; IBIAS from a noiseless source; 1 kHz to 20 MHz
     - 594
     - 662
     - 733
     - uV rms
     - extracted, .noise estimate
   * - reset-state noise at the gate
     - in reset; IBIAS from a noiseless source; 1 kHz to 20 MHz
     - 227
     - 227
     - 305
     - uV rms
     - extracted, .noise estimate
   * - total noise at the gate
     - root sum of squares of the reset-state and the worse read figure, under their conditions
     - 650
     - 700
     - 769
     - uV rms
     - extracted, .noise estimate
   * - reset noise at the gate
     - kT/C of the photodiode node
     - 344
     - 378
     - 431
     - uV rms
     - model
   * - photodiode node capacitance
     - at the held reset level
     - 25.5
     - 29.0
     - 32.5
     - fF
     - extracted pixel, model bench
   * - dark current of the photodiode node
     - at the corner's temperature
     - 4.1
     - 62
     - 4940
     - fA
     - extracted pixel, model bench
   * - dark signal of one frame
     - dark charge of 32 us at the corner's temperature
     - 0.13
     - 2.0
     - 178
     - nA
     - model
   * - regulation loop phase margin
     - dark and full-scale column currents
     - 71.2
     - 72.7
     - 76.2
     - deg
     - extracted, loop
   * - reset loop phase margin
     - MT diode-connected through MS, COL and MR
     - 63.2
     - 88.3
     - 89.8
     - deg
     - extracted, loop
   * - column power
     - row readout, tt
     -
     - 84.5
     -
     - uW
     - extracted, power

Dark level
----------

The dark offset is what the calibration leaves of the column's offset, read right after a row's
reset. VCM stands for S at a dark read, so the search aims at a positive pedestal, and the dark
rows of the CI run centre near 55 to 66 nA. At the slow corners the pedestal can still come close
to zero in a few mismatch samples: the least dark read was 4.3 nA at ss_cold and 2.3 nA at
ss_hot. A column whose pedestal falls to zero reads black in the dark, as two of thirty samples
at ss_cold did in the calibration over thirty samples of commit 9c5c05c (``doc/records.rst``),
before the bias cell's change. A dark level below zero reads black, so the benches count a dark
read as clipped when S stands more than 100 mV above VCM or the read is under 1 nA, a failure
rather than a small offset. No calibrate or frame read of the CI run was clipped. At a positive
dark read the clamp still carries a little current, which the next stage sees as part of the
pedestal. The dark rows now centre so high that their spread over ten samples reaches past
100 nA at ss_hot and ff_hot (``dark_spread`` in ``signoff/pending``).

The dark offset figures hold at the supply and temperature at which the calibration ran. A change
of supply or temperature after it moves the dark level by more than the specification's dark
offset limit, so the calibration must be run again by pulsing rst_n.

In a frame a dark row read after a full-scale row can differ from one read after a dark row. The
tail row of the table gives how much such a row reads above a dark row that follows a dark one.
In the CI run it read 0.2 to 5.0 nA below.

The dark signal is what the photodiode node's own leakage adds over a frame, mostly the kit
junction's reverse current at 70 C. It is the same in every column, so the calibration cannot see
it, and a dark row read one frame after its reset carries both. The table gives the model's
figure, from the node's dark current and capacitance at the corner, and ``make model-records``
prints the model's dark signal against temperature.

The error of a scene that changes between frames (review finding R6) has no run on the present
output stage. On the earlier transmission-gate output it was 27.8 to 61.5 nA for 16 saturated
rows, within the plan's 5 nA a row (``make scene-change`` at commit f917acc, in
``doc/records.rst``).

Noise
-----

Every noise figure is an estimate from ``.noise``, since ngspice has no periodic noise analysis.
The read figures are taken at the read operating point with IOUT loaded by the next stage's diode.
The full-scale point has the gate 250 mV below its level in reset, short of a full-scale discharge
by the reset's step: the reset leaves the gate below that level, so the discharge from the dark
read is smaller than 250 mV. Every figure takes IBIAS from a noiseless source; the noise of the
IBIAS source adds to these figures. A full 250 mV discharge from the dark read and a real IBIAS
source each raise the noise, and no committed run gives the figures under those conditions.
The diode's own noise belongs to the next stage and is taken out of them (377 to 495 uV at the
gate, printed as ``next_stage_uv``).

The reset-state figure (``vn_reset_uv``) is the noise at the open gate in reset over the same
1 kHz to 20 MHz band. It holds the kT/C of the reset and the noise of the reset current source.
The reset loop crosses unity gain at 17 to 22 MHz and its noise reaches far past 20 MHz, while RST
freezes the whole band onto the gate, so the in-band figure understates the noise that the reset
leaves. The total noise is the root sum of squares of the reset-state figure and the worse of the
two read figures (``vn_total_uv``, review finding E11). The model's kT/C of the photodiode node
counts the whole band, and with it in place of the reset-state figure the sum is 686 to 850 uV.

Plots
-----

The plots are made by ``doc/plot_datasheet.py`` from the spec folder of the CI run of commit
e871f58.

.. figure:: plots/transfer.png

   Iout against the gate swing, transistors (the model bench's transfer run at the code that the
   model finds) and model, at the four corners.

.. figure:: plots/settling.png

   Iout of a full-scale row read after a dark row and held selected for 3 us, at tt. The right
   panel shows the 0.5% band around the value at the end of the hold, with the 10 MHz clock's
   ripple on it.

.. figure:: plots/noise.png

   Noise at the pixel gate at the read operating point, dark and full scale, at tt. It is an
   estimate from ``.noise``. The spectra include the next stage's diode, which the table's
   figures leave out.

.. figure:: plots/dark_offset.png

   Dark row after calibration in each of the calibrate bench's ten mismatch samples at each corner.

The drawn cells, plotted by ``make plots`` from their layout scripts:

.. figure:: plots/pixel_layout.png

   Pixel, 10 um x 10 um, with its 5 um x 5 um photodiode.

.. figure:: plots/conveyor_layout.png

   Conveyor, 20.4 um x 31.19 um.

.. figure:: plots/iref_mirror_layout.png

   Reference mirror and bias lines, 95.05 um x 129.69 um.

.. figure:: plots/subtractor_layout.png

   Subtractor, 28.53 um x 19.51 um, with MCG and the clamp.

Logic
-----

``column_ctrl`` holds 31 flip-flops, two of them on the falling edge, and was put through the
kit's stock OpenROAD flow (sky130hd) by ``flow/run_flow.py``: 234 cells without fillers, 4000 um²
of core at 40% utilisation. The routed block has no DRC violation, and timed with its parasitics at
the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate its worst
setup slack is 3.59 ns and its worst hold slack 0.24 ns. The logic testbench finds no failure and
the reset test no unknown output.

An offset beyond the trim range ends the search on an end code, and ``out_of_range`` marks such a
column. The flag is taken from the last decision on the same edge as ``done`` and holds until the
next reset, with the found code still on ``trim``. The search never tries a code past either end,
so an offset that needs exactly -32 or +31 raises the flag as well.

.. list-table::
   :header-rows: 1

   * - phase
     - clocks
     - what happens
   * - calibration
     - 18 from ``rst_n`` rising
     - every row reset for two clocks with row 0 selected and dark, row 0's reset ends as a frame
       row's, then one bit every two clocks from the MSB, each tried, integrated and latched
   * - reset pass
     - 3 a row
     - every row gets its own forced reset
   * - frame
     - 5 a row, 320 a frame
     - select, sample at 100 ns, reset, next row

Limits not met
--------------

These rows of our own, taken from the design review, and one target of the plan are not met at
every corner. At the slow corners the pedestal can still come within a few nA of zero in a few
mismatch samples, and a column whose pedestal falls to zero reads black in the dark. They stand in ``signoff/pending`` with their attempts.

- Dim row after dark rows, 100 ns: 102.6 ns at tt, 144.1 ns at ss_cold and 144.6 ns at ss_hot.
  Each reset phase lifts S into the clamp, 0.26 to 0.37 V above its dark level, and the dim row
  has to bring it back.
- Headroom margin, 50 mV: -6.8 mV at tt, 45.9 mV at ss_cold, 21.5 mV at ss_hot and -184.9 mV at
  ff_hot. The misses at tt, ss_hot and ff_hot are the read diode's cascode MPINC at a full-scale
  read, where the read current is about a fifth of the reset current, and the one at ss_cold is
  MCG at a dark read.
- Full scale with IBIAS 10% low at ss_hot, 4.3 uA asked: not met in the transfer bench, which
  gives 4.15 uA at a 250 mV swing (record of commit d49690a). The calibrate bench's full-scale
  read gave 4.32 uA there.
- Dark rows over ten samples within 100 nA: 114.8 nA at ss_hot and 105.2 nA at ff_hot, as the
  mean plus three sigma.
- The stretch settling target, 50 ns, is missed at every corner (56.5 to 70.9 ns).

Runs
----

- Transistor and model figures: the CI run of commit e871f58 (``.ci/run`` on a clean clone beside
  ``../shared`` with an empty HOME, 2026-12-26, 2 hours 7 minutes on 8 cores and 583 minutes of CPU, with
  another sweep beside it for 43 of those minutes). The four drawn cells' configurations ended
  SIGNOFF PASS. The column ended SIGNOFF FAIL and ``.ci/run`` exited 1, because
  ``signoff/pending`` at that commit still listed ``clipped_dark_reads``, which the run met, and did
  not list ``dark_spread``, which it missed. The other rows that it missed, ``dim_after_dark`` and
  ``headroom_margin``, were open.
- The CI run of commit 85bb60d (2026-12-27), whose benches run the logic as XSPICE gates and at
  SPICE's default tolerances except where the comparator decides, ended SIGNOFF OPEN with only the
  rows of ``signoff/pending`` failing. Every calibrate run ends on the trim code of the run above,
  with dark rows within 0.7 nA of it; the continuous figures agree within 1.1 nA, 0.05 ns and
  0.01 points of the model's error, and the frame's worst dark rows within 0.8 nA. The README
  gives that run's figures.
- Record of full scale with IBIAS 10% low: ``signoff sim signoff/column.toml transfer calibrate
  --corner ss_hot --samples 0 --at ibias=4.5u`` at commit d49690a, before the bias cell's change.
- The plots: ``make datasheet-plots`` on the spec folder of the CI run of commit e871f58. The
  layout plots are made by ``make plots`` from the layout scripts of that commit.
