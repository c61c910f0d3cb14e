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
     - asynchronous reset, low for at least 3 us after VDD and IBIAS are up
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

The figures come from the CI run of commit 9c5c05c unless the source names a record. The corners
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
     - 4.34
     - 4.99
     - 5.02
     - uA
     - extracted, transfer
   * - full-scale read after calibration
     - column with its logic, the row swung 220 mV at the slow corners in this run
     - 4.21
     - 4.95
     - 5.05
     - uA
     - extracted, calibrate
   * - full-scale Iout, IBIAS 10% low
     - 250 mV swing, ss_hot
     - 4.15
     -
     -
     - uA
     - extracted, transfer (record)
   * - full-scale read after calibration, IBIAS 10% low
     - ss_hot, the row swung 220 mV in this run
     - 3.90
     -
     -
     - uA
     - extracted, calibrate (record)
   * - Iout at mid-swing
     - 125 mV swing, calibrated code
     - 2.76
     - 3.11
     - 3.19
     - uA
     - extracted, model bench
   * - model error at mid-swing
     - magnitude
     -
     - 0.57
     - 2.51
     - %
     - model against extracted
   * - transconductance at dark
     - sqrt(2K'(W/L)Iref)
     - 26.2
     - 30.0
     - 30.7
     - uS
     - model
   * - settling to 0.5%
     - dark to full-scale row
     - 59.6
     - 59.6
     - 82.2
     - ns
     - extracted, settle
   * - settling to 0.5%
     - full-scale to dark row
     - 24.6
     - 70.9
     - 70.9
     - ns
     - extracted, settle
   * - settling to 0.5%
     - dim row after dark rows at -100 nA
     - 95.8
     - 143.2
     - 144.1
     - ns
     - extracted, dim
   * - output excursion
     - beyond 0 to full scale, any instant
     - 0.31
     - 0.33
     - 0.78
     - uA
     - extracted, settle
   * - Iout shift
     - IOUT across the next stage's range, dark and full-scale reads
     - 0.38
     - 0.38
     - 0.54
     - nA
     - extracted, headroom
   * - headroom margin
     - least VDS - Vdsat in reset, dark and full-scale reads, IOUT at both ends of its range
     - -186.3
     - -8.3
     - 51.8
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
     - -422.5
     - -50.7
     - 133.9
     - nA
     - extracted, trim
   * - trim step
     -
     - 36.3
     - 36.9
     - 37.7
     - nA
     - extracted, trim
   * - trim range
     - smaller end from code 0
     - 1129
     - 1149
     -
     - nA
     - extracted, trim
   * - dark offset after calibration
     - magnitude, worst of 10 samples
     -
     - 48.1
     - 73.5
     - nA
     - extracted, calibrate
   * - dark row after calibration
     - mean and 3 sigma of 10 samples
     - -26.2
     -
     - 93.6
     - nA
     - extracted, calibrate
   * - dark row in a frame
     - worst dark row of a 64-row frame, 3 samples, tt
     - 61.4
     -
     - 74.9
     - nA
     - extracted, frame
   * - tail of a full-scale row
     - mean dark row after a full-scale row less the next frame's, 3 samples, tt
     - 1.0
     -
     - 5.2
     - nA
     - extracted, frame
   * - clipped dark reads
     - S more than 100 mV above VCM, 40 calibrate and 3 frame runs
     -
     - 0
     - 0
     - reads
     - extracted, calibrate and frame
   * - clamp current at a dark read
     - positive dark read, 10 samples a corner
     - 0.10
     -
     - 4.08
     - nA
     - extracted, calibrate
   * - column FPN after calibration
     - sigma
     - 0.31
     - 0.39
     - 0.44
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
     - dark, 1 kHz to 20 MHz
     - 369
     - 370
     - 487
     - uV rms
     - extracted, .noise estimate
   * - readout noise at the gate
     - full scale, 1 kHz to 20 MHz
     - 608
     - 677
     - 749
     - uV rms
     - extracted, .noise estimate
   * - reset-state noise at the gate
     - in reset, 1 kHz to 20 MHz
     - 228
     - 228
     - 307
     - uV rms
     - extracted, .noise estimate
   * - total noise at the gate
     - root sum of squares of the reset-state and the worse read figure
     - 663
     - 714
     - 785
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
     - 71.0
     - 72.6
     - 76.1
     - deg
     - extracted, loop
   * - reset loop phase margin
     - MT diode-connected through MS, COL and MR
     - 62.7
     - 88.3
     - 89.8
     - deg
     - extracted, loop
   * - column power
     - row readout, tt
     -
     - 71.5
     -
     - uW
     - extracted, power

Dark level
----------

The dark offset is what the calibration leaves of the column's offset, read right after a row's
reset. Because VCM stands for S at a dark read, the search ends with a positive pedestal. Every
dark read of the CI run was positive, the least 4.1 nA (calibrate bench, ss_cold), and the dark
rows of the frame average 54 to 66 nA. A dark level below zero reads black, so the benches
count a dark read with S more than 100 mV above VCM as clipped, a failure rather than a small
offset. At a positive dark read the clamp still carries a little current, which the next stage
sees as part of the pedestal.

In a frame the worst dark row is the one read after a full-scale row, because the next stage's
diode is still discharging when it is sampled. The tail row of the table gives how much such a
row reads above a dark row that follows a dark one.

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
The diode's own noise belongs to the next stage and is taken out of them (374 to 492 uV at the
gate, printed as ``next_stage_uv``).

The reset-state figure (``vn_reset_uv``) is the noise at the open gate in reset over the same
1 kHz to 20 MHz band. It holds the kT/C of the reset and the noise of the reset current source.
The reset loop crosses unity gain at 17 to 22 MHz and its noise reaches far past 20 MHz, while RST
freezes the whole band onto the gate, so the in-band figure understates the noise that the reset
leaves. The total noise is the root sum of squares of the reset-state figure and the worse of the
two read figures (``vn_total_uv``, review finding E11). The model's kT/C of the photodiode node
counts the whole band, and with it in place of the reset-state figure the sum is 698 to 864 uV.

Plots
-----

The plots are made by ``doc/plot_datasheet.py`` from the spec folder of the CI run of commit
9c5c05c.

.. figure:: plots/transfer.png

   Iout against the gate swing, transistors (the model bench's transfer run at the code that the
   model finds) and model, at the four corners.

.. figure:: plots/settling.png

   Iout of a full-scale row read after a dark row, at tt. The step near 150 ns comes with the
   rise of RSTMODE.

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
every corner. They stand in ``signoff/pending`` with their attempts.

- Dim row after dark rows, 100 ns: 143.2 ns at tt, 144.1 ns at ss_cold and 144.1 ns at ss_hot.
  Each reset phase lifts S into the clamp, 0.26 to 0.37 V above its dark level, and the dim row
  has to bring it back.
- Headroom margin, 50 mV: -8.3 mV at tt, 20.5 mV at ss_hot and -186.3 mV at ff_hot. Every miss is
  the read diode's cascode MPINC at a full-scale read, where the read current is about a fifth of
  the reset current.
- Full scale with IBIAS 10% low at ss_hot, 4.3 uA asked: not met. The transfer bench gives
  4.15 uA at a 250 mV swing, and the calibrate bench's full-scale read 3.90 uA with its row swung
  220 mV. The calibrate bench now sizes that row to 250 mV (design notes).
- The stretch settling target, 50 ns, is missed at every corner (59.6 to 82.2 ns).

Runs
----

- Transistor and model figures: the CI run of commit 9c5c05c (``.ci/run`` on a clean clone beside
  ``../shared`` with an empty HOME, 2026-12-26, 50 minutes on 8 cores and 223 minutes of CPU). The
  four drawn cells' configurations ended SIGNOFF PASS. The column ended SIGNOFF FAIL and
  ``.ci/run`` exited 1, because ``signoff/pending`` at that commit still listed three rows that the
  run met (``output_excursion``, ``dark_spread`` and ``clipped_dark_reads``). The two rows that it
  missed, ``dim_after_dark`` and ``headroom_margin``, were open.
- Record of full scale with IBIAS 10% low: ``signoff sim signoff/column.toml transfer calibrate
  --corner ss_hot --samples 0 --at ibias=4.5u`` at commit 9c5c05c.
- The plots: ``make datasheet-plots`` on the spec folder of the CI run of commit 9c5c05c. The
  layout plots are those of commit 05e20df, whose layout scripts commit 9c5c05c keeps.
