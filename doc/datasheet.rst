Column readout datasheet
========================

The IP is one column of a 64-row machine-vision imager on SKY130 at 1.8 V, with its readout. Each
pixel's transconductor (MT) is reset as a diode that carries the column's reference current, so
its threshold cancels, and on read the column sinks the drop of that current as a microamp
current (Iout) from the next stage, a current-domain compression stage. A 6-bit trim DAC at the
summing node, set at start-up by a successive-approximation search on a dark pixel, removes the
column's own offset. The column needs a 5 uA bias current and a 10 MHz clock, and its logic,
``column_ctrl``, sequences the calibration, a reset pass and the rows.

.. code-block:: text

    IBIAS ─► iref_mirror ─ VBP VBPC VBN VBNC VCM VREG ───────────────────────────┐
                                                                                  │
     VDD ── MP_in ══ gate line ══ MP_out ── VDD               subtractor          │
             │  reset: gate to VBP                │                             │
             │  read:  gate to X (mirror diode)   S ── trim_dac (D5..D0)        │
             X                                    │ ── I_sub and centring sink  │
             │                                    ├── CAL ── comparator ─► DOUT │
      conveyor: MC, amplifier holds COL at VREG   └── /CAL ── IOUT ─► next stage│
             │  RSTMODE: regulation off, MC on                                 │
            COL ── I_col keep-alive sink                                        │
             │                                                                  │
      64 x pixel: COL ─MS(SEL)─ MT(gate PD) ─ VSS,  PD ─MR(RST)─ COL,  PD junction

On read, Iout = sqrt(2K'(W/L)Iref)·dV - (K'W/2L)·dV^2, where dV is the photodiode's discharge of
MT's gate since its reset. Full scale is a 250 mV swing.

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
     - Iout, sunk from the next stage's input near VDD - 0.8 V
   * - CK
     - input
     - 10 MHz clock of the comparator
   * - CAL
     - input
     - steers S to the comparator during calibration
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

A row takes five clocks. SEL rises at t0, Iout is valid from t0 + 100 ns, when ``sample`` rises,
RST and RSTMODE rise at t0 + 150 ns, RST falls slowly from t0 + 350 ns and RSTMODE at t0 + 400
ns, and SEL falls at t0 + 500 ns. A frame of 64 rows takes 32 us, which is also the exposure.
After ``rst_n`` rises, the calibration ends at clock 18 and the reset pass gives every row its own
reset before the first frame.

Electrical characteristics
--------------------------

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
     - 4.47
     - 5.15
     - 5.15
     - uA
     - extracted, transfer
   * - full-scale Iout, IBIAS 10% low
     - 250 mV swing, ss_hot
     - 4.28
     - 
     - 
     - uA
     - extracted, record
   * - Iout at mid-swing
     - 125 mV swing, calibrated code
     - 2.82
     - 3.19
     - 3.23
     - uA
     - extracted, model bench
   * - model error at mid-swing
     - magnitude
     - 
     - 0.32
     - 1.98
     - %
     - model against extracted
   * - transconductance at dark
     - sqrt(2K'(W/L)Iref)
     - 26.4
     - 30.5
     - 31.1
     - uS
     - model
   * - settling to 0.5%
     - dark to full-scale row
     - 54.9
     - 54.9
     - 64.8
     - ns
     - extracted, settle
   * - settling to 0.5%
     - dim row (0.5 uA) after dark rows
     - 57.2
     - 73.8
     - 110.3
     - ns
     - extracted, dim
   * - output excursion
     - beyond 0 to full scale, any instant
     - 0.58
     - 2.20
     - 3.97
     - uA
     - extracted, settle
   * - calibration
     - clocks from reset release to done
     - 18
     - 18
     - 18
     - clocks
     - extracted, calibrate
   * - offset before trim
     - dark row at code 0
     - -351.9
     - -1.8
     - 18.8
     - nA
     - extracted, trim
   * - trim step
     - 
     - 32.9
     - 33.5
     - 33.5
     - nA
     - extracted, model bench
   * - trim range
     - smaller end from code 0
     - 1013
     - 1034
     - 
     - nA
     - extracted, trim
   * - dark offset after calibration
     - magnitude, worst of 10 samples
     - 
     - 76.1
     - 78.7
     - nA
     - extracted, calibrate
   * - dark row after calibration
     - mean and 3 sigma of 10 samples
     - -88.2
     - 
     - 134.5
     - nA
     - extracted, calibrate
   * - dark row in a frame
     - worst of 64 rows, 3 samples, tt
     - 
     - 49.3
     - 
     - nA
     - extracted, frame
   * - column FPN after calibration
     - sigma
     - 0.33
     - 0.33
     - 0.59
     - % of full scale
     - model
   * - pixel spread of the dark error
     - sigma, 32 pixels of one run
     - 7.2
     - 7.2
     - 24.0
     - nA
     - extracted pixel, model bench
   * - readout noise at the gate
     - dark, 1 kHz to 20 MHz
     - 287
     - 298
     - 368
     - uV rms
     - extracted, .noise estimate
   * - readout noise at the gate
     - full scale, 1 kHz to 20 MHz
     - 550
     - 605
     - 655
     - uV rms
     - extracted, .noise estimate
   * - reset noise at the gate
     - kT/C of the photodiode node
     - 344
     - 379
     - 431
     - uV rms
     - model
   * - photodiode node capacitance
     - at the held reset level
     - 25.5
     - 28.9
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
     - dark row read 32 us after its reset
     - 8.2
     - 11.6
     - 207.9
     - nA
     - extracted, dark (record)
   * - scene-change error
     - 16 rows saturated, then dark
     - 27.8
     - 61.5
     - 61.5
     - nA
     - extracted, scene (record)
   * - regulation loop phase margin
     - dark and full-scale column currents
     - 65.5
     - 68.4
     - 73.1
     - deg
     - extracted, loop
   * - column power
     - row readout, tt
     - 
     - 74.2
     - 
     - uW
     - extracted, power

Dark signal and offset are given apart. The dark offset is what the calibration leaves of the
column's offset, read right after a row's reset. The dark signal is what the photodiode node's own
leakage adds over a frame, mostly the kit junction's reverse current at 70 C, and it is the same in
every column, so the calibration can't see it. A dark row read one frame after its reset carries
both. At tt the photodiode node of the dark bench rises by 0.54 mV over the frame rather than
falling (a run of the dark bench at tt on 2026-12-25, deck unchanged since f917acc), so the 11.6 nA
there is not junction current, which by the model (62 fA) gives about 2.4 nA. The model's dark
signal against temperature is in the README's model records.

Plots
-----

The plots are made by ``doc/plot_datasheet.py`` from the spec folder of the CI run named below.

.. figure:: plots/transfer.png

   Iout against the gate swing, transistors (transfer bench at the code that the model finds) and
   model, at the four corners.

.. figure:: plots/settling.png

   Iout of a full-scale row read after a dark row, at tt.

.. figure:: plots/noise.png

   Noise at the pixel gate at the read operating point, dark and full scale, at tt. It is an
   estimate from ``.noise``, since ngspice has no periodic noise analysis.

.. figure:: plots/dark_offset.png

   Dark row after calibration in each of the calibrate bench's ten mismatch samples at each corner.

The drawn cells:

.. figure:: plots/pixel_layout.png

   Pixel, 10 um x 10 um, with its 5 um x 5 um photodiode.

.. figure:: plots/conveyor_layout.png

   Conveyor.

.. figure:: plots/iref_mirror_layout.png

   Reference mirror and bias lines.

.. figure:: plots/subtractor_layout.png

   Subtractor.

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

These rows of our own, taken from the design review, are not met at every corner. They stand
in ``signoff/pending`` with their attempts.

- Dim row settling, 100 ns: 110.3 ns at ss_cold and 100.4 ns at ss_hot.
- Output excursion, 1 uA: 2.20 uA at tt and 3.97 uA at ff_hot, a spike under 1 ns when RSTMODE
  rises after a bright row.
- Dark row spread, 3 sigma within 100 nA: 111.1 nA at tt, 134.5 nA at ss_cold and 103.6 nA at
  ss_hot.
- The stretch settling target, 50 ns, is missed at every corner (54.9 to 64.8 ns).

Runs
----

- Transistor and model figures: the CI run of commit 406a440 (``.ci/run`` on a clean clone with
  an empty HOME, 2026-12-26, 33 minutes on 8 cores, every configuration SIGNOFF PASS or OPEN). Its
  nominal figures repeat those of the CI run of commit 78f2eb1 within their resolution, and its
  mismatch samples are a new draw. The model's parameters other than the comparator and step
  sigmas are the same as those of ``make model-records JOBS=4`` at commit 86758d9.
- Records: IBIAS 10% low (``signoff sim ... transfer --at ibias=4.5u`` at ss_hot), the dark bench
  and ``make scene-change``, all at commit f917acc, whose circuit and benches give the same
  figures as 78f2eb1 wherever both run them (the README gives their tables).
- The plots: ``doc/plot_datasheet.py`` on the spec folder of the CI run of commit 406a440.

Every noise figure is an estimate from ``.noise`` at the read operating point, since ngspice has
no periodic noise analysis; reset noise is the model's kT/C and is not in the readout noise.
