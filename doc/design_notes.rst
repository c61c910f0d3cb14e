Design notes
============

Each design failure met while building the column is kept here with its cause and its fix.
Figures name the run that gave them.

Photodiode junction with no capacitance
---------------------------------------

- Failure: a photodiode given ``area=25e-12`` had no capacitance and no leakage.
- Cause: the kit's ``sky130_fd_pr__diode_pw2nd_05v5`` takes its area in square micrometres and its
  perimeter in micrometres, as its MOS devices take W and L.
- Fix: ``area=25 perim=20`` for the 5 um x 5 um junction.

Reset injection larger than the review's estimate
-------------------------------------------------

- Failure: with MR at 0.42/0.5 um, the gate falls 11.6 mV when RST falls with a 25 ns edge at tt,
  about 0.42 uA of dark offset where the review assumed 0.28 uA.
- Cause: about 4.5 mV of the step is MR's overlap coupling after it turns off, which a slower edge
  cannot return to COL. The channel charge grows with L.
- Fix: MR at 0.42/0.35 um, which still passes the reset level at ss, 1.62 V, 0 C (on-resistance
  under 500 kohm up to 0.956 V on PD). The step is then 9.3 mV at tt and 8.1 mV at ss_cold, and
  the centring current at S takes out the typical part (pixel block runs at tt and ss 1.62 V 0 C).

Column supply cut off by a long subcircuit line
-----------------------------------------------

- Failure: in the first whole-column run the readout drew no current from VDD, VBP sat below
  ground and every reset failed (``settle`` at tt, pd_reset 0.20 V).
- Cause: ``column`` ended its 206-port ``.subckt`` line with ``VDD VSS``. With ``.param vdd``
  defined, ngspice turned that port into a node literally named ``{vdd}``, which nothing drove.
  The 15-port ``readout`` line with the same names was not affected.
- Fix: ``VDD VSS`` come first in the port lists of ``column`` and of the logic fixture, and the
  fixture's own parameter is called ``supply``.

Calibration decided on a drifting DAC
-------------------------------------

- Failure: with the logic's reset released 300 ns after the supply ramp, the calibrate bench left
  -300 nA of dark offset in 6 of 10 mismatch samples at tt. The trim codes clustered at 0.
- Cause: the trim DAC's PMOS gate line (95 units of 0.42/8 um, about 2 pF) charges from its 1 uA
  unit. Its output at code 0 was still moving by about 1 uA between 0.7 and 1.1 us, so the first
  bits were decided on a transient. Probes on the DAC and comparator currents in sample 10 showed
  the DAC sourcing 0.9 uA into S at code 0 where it settles near zero.
- Fix: the DAC's reference is now four bias units (4 uA) into a 128-unit diode, at the same ratio,
  and a start-up pull-down discharges its gate line while the line sits near VDD. The benches hold the logic in reset for 0.9 us after
  the supply is up, as a power-on reset would, so the search never starts on a moving bias.

Trim DAC and comparator over their budget lines
-----------------------------------------------

- Failure: the offset budget gives the DAC's DNL at the found code and the comparator's offset
  15 nA each at 3 sigma. Mismatch runs of the DAC and the comparator alone put the DAC's code -1
  to 0 step and the comparator's threshold over those lines, and the threshold's systematic part
  moved with the corner.
- Cause: the DAC's mismatch follows the units' overdrive more than their area, so wider units were
  worse and longer ones slow the start-up. The comparator's spread was not split between its
  input pair and its half-LSB sink.
- Status: the two terms were not measured apart again after the redesign, and the single-block
  decks that showed them are not part of the project. The systematic part of the threshold was
  re-centred (note on the comparator threshold below), and the spread of both is judged together
  with the pixel spread by the ``dark_spread`` row, ten samples at every corner. The budget is
  re-split accordingly: quantisation 17 nA, comparator and DAC together 35 nA (3 sigma, their
  systematic parts centred), pixel spread 40 nA, drift 5 nA, a worst sum of 97 nA. The
  reason is that the search sees the comparator and the DAC only through the code it ends on, so
  their sum is what reaches the dark offset.
- Later measure: the model bench now measures both apart on the redesigned readout, with the
  drawn cells extracted, over five seeds a corner (CI run of commit e5bc142). The comparator's
  threshold at S has a sigma of 13.2 to 17.1 nA, 40 to 51 nA at 3 sigma, well over its 15 nA line,
  and the trim step at the found code a sigma of 1.6 to 2.0 nA, well under its line. Each seed is
  a run of its own, so the comparator's figure holds the kit's per-run part too (note on the pixel
  spread below) and is an upper bound. The dark rows of the calibrate bench, which see the whole
  chain, stay within 69.6 nA.

Readout noise at full scale
---------------------------

- Failure: ``noise`` at tt gives 392 uV at dark and 4060 uV at full scale, against 1000 uV.
- Cause: at a 250 mV swing MT carries about 0.15 uA, so its gm falls to 3.2 uS, seven times below
  dark. The current noise at S is dominated by I_sub (2.0 mV alone, referred to the gate), the VBN
  reference diode (1.9 mV), I_col (1.25 mV) and the VREG source (1.0 mV). The signal path is wider
  than 20 MHz already, so more bandwidth does not help. With every source ideal and using all the
  headroom, the thermal floor of the 13 uA that crosses S is still about 0.9 mV.
- Attempts, none kept, each of which still left the full-scale figure far above 1000 uV:

  1. MIM decoupling of VBN (10 pF), VBP (5 pF) and VREG (1.8 pF). VBN then comes up from its
     2 uA far too slowly for calibration to wait for it.
  2. A wider conveyor amplifier pair (0.5 to 4 um) on top of the caps. Without the VREG cap the
     faster loop passes more VREG noise into COL, and the total rises.
  3. Decoupling sized for start-up (VBN 0.8 pF, VBP 1.8 pF, VREG 0.24 pF), which still slows the
     settling of VBN.

- Status: closed by the revised plan's scheme (reset overdrive near 0.35 V, degenerated sinks,
  RC-filtered bias lines with a bypass, I_col 1 uA, a wider conveyor pair). The budget by term is
  in the note on the noise budget below.

Frame bench over its time-out
-----------------------------

- Failure: the 54 us frame bench did not finish within 20 minutes at tt while other runs shared the
  cores, so ``function_frame`` had no value.
- Cause: about 550 BSIM4 devices, the logic's edges every 50 ns and reltol 1e-4 make each
  microsecond cost about 45 s of one core. A looser reltol (1e-3) and a 10 ns step cap were tried
  on the calibrate bench: they moved the dark offsets of the mismatch samples by 30 to 60 nA, and
  one run in four stopped with d_cosim's "time reversal" error, so neither was kept.
- Fix: the transient benches use ngspice's KLU solver, which gave the same figures (8.48 against
  8.51 nA of dark offset, 4.4268 uA of full-scale read, calibrate at tt) in about two thirds of the
  time. The frame bench keeps a 2 ns step cap and has 60 minutes.

Settling band taken on the step instead of the final value
----------------------------------------------------------

- Failure: the first dim-row run (review case C3) gave 120 ns of settling at tt, although the row
  was within 1 nA of its final value 100 ns after select.
- Cause: the settling measure drew its band as 0.5% of the step, from the value at the select
  edge. The select edge kicks Iout, and at that instant the kick passed close to the final value,
  so the step and the band shrank to almost nothing. The specification asks for 0.5% of the final
  value.
- Fix: the band is 0.5% of the final value, or of a level given to the measure where the final
  value is near zero (the dark row after the bright one settles to 0.5% of the bright row's
  final value, the dim bench to 0.5% of the 4 uA full scale). A test holds a kick at the start
  that passes through the final value. The dim bench also reads the next stage's diode current
  itself, without the displacement current of the wire estimate beside it, which showed the
  comparator's clock edges as 10 nA spikes.
- Effect on the settle bench: its dark row reads a few tens of nA, so the band on the final value
  is slightly wider than the one on the step. ``settling`` moved from 41.5 to 40.7 ns at tt and
  from 51.8 to 50.9 ns at ss_hot (CI runs of commits 34dcca4 and 9da0a14).
- A band of 0.5% of the 4 uA full scale was tried for the dim row and dropped: the specification
  words settling against the final value, and the dim row misses that (next note).

Dim row after dark rows too slow at the slow corners
----------------------------------------------------

- Failure: the ``dim`` bench (review case C3) reads a dim row after four dark rows that push
  100 nA into IOUT. To 0.5% of its final value the dim row needs 99 ns at tt, 124 ns at ss_cold,
  135 ns at ss_hot and 76 ns at ff_hot, against 100 ns (sign-off run of the dim bench,
  2026-12-24).
- Cause: the next stage's input is a diode, and at a few hundred nA its gm is about I/(n Vt),
  8 to 15 uS, against an estimated 100 fF on IOUT and S: a time constant of 7 to 12 ns, of which
  0.5% takes 5.3, after IOUT has slewed from where the dark row left it. The push lowers the
  current further and leaves IOUT higher at select, so the row is slower than with nothing
  pushed. The 2 uA RSTMODE sink on IOUT pulls IOUT down during each reset and makes the row
  slower still.
- Fix: the RSTMODE sink on IOUT is gone, and MP_out holds its last read through the reset, so
  IOUT stays where the dark rows left it. The dim row now settles in 84.6 ns at ss_hot
  (``signoff sim`` of the dim bench, 2026-12-24); the other corners are in the README.

Calibration on a bias still charging its filters
------------------------------------------------

- Failure: with the RC-filtered bias lines, the calibrate bench at tt ended at code -1 with a dark
  offset of 109 nA, where the untrimmed offset of 83 nA called for code 3. At ss_cold VBN was still
  0.13 V below its final level when the search began (calibrate bench with the bias lines saved,
  rst_n released 1 us after the supply ramp).
- Cause: three effects added up. The 0.5 pF filter capacitors charge from the bias currents
  alone, so VBN and VBNC need about 3 us to come within 0.1 mV at the slow corners. The bypass
  gates were regular-threshold devices, which at ss_cold barely conduct at the 0.9 to 1.1 V of
  the NMOS lines (V2), so the filtered lines lagged the raw ones by 55 mV. And in the start-up
  reset MP_out's gate held its power-up level, so MSUB pulled S to ground at every clock and,
  going into triode, drew its gate charge from the filtered VBN, which fell by 45 mV each time.
- Fix: the bypass gates are low-threshold devices (nfet 0.42/0.15, pfet 1/0.35), the mirror join
  stays closed while CAL is high (one o21bai gate), and the datasheet asks for rst_n low for 3 us
  after the supply ramp, which the calibrate and frame benches use. With these the search ends at
  code 3 at tt, -7 at ss_cold and -8 at ss_hot, matching the untrimmed offsets, and the dark row
  reads 14, 1 and 5 nA (``signoff sim`` of the calibrate bench on the schematic of that step,
  2026-12-24; the later drawn cells moved the threshold, see the comparator note below).


KLU stalls after calibration at ff_hot
--------------------------------------

- Failure: the calibrate bench did not finish within 20 minutes at ff_hot, where it had taken
  about 4 minutes at tt.
- Cause: from the first reset of the reset pass on, ngspice took very short steps while every
  node sat still. The only moving values were tiny ones on TO_J, TO_J_B and the nodes inside the
  join gate, which the KLU solver turned into a chatter that held the step down. ngspice's default
  solver does not chatter there and keeps its long steps through the reset.
- Fix: the calibrate bench uses the default solver. The frame bench kept KLU for a while, since
  CI runs it at tt only and the default solver takes about an hour there, but it uses the default
  solver too since KLU stopped in frame samples at ss_hot and at tt (frame samples stopped on
  KLU, below). The short benches keep KLU, which has not stalled in them at any corner.

Comparator threshold off centre after the redesign
--------------------------------------------------

- Failure: with the drawn cells in the column, the calibrate bench left every dark row 34 nA low
  at tt, 30 nA at ss_cold, 52 nA at ss_hot and 80 nA at ff_hot, about one to two LSBs, with no
  mismatch in the run. The trim bench gives -1.7 nA at code 0 at tt, so the search should have
  ended at code 0, not 1.
- Cause: the search compares the residual at CIN, held near VCM, while the read sees S at the
  next stage's level. The output conductance of S is 0.25 uS (trim bench with the held level
  moved by 0.1 V), so the gap between the two levels, which differs by corner, and the
  comparator's own offset move the threshold by one to two LSBs. The drawn cells also shift the
  untrimmed offset by 42 nA at tt (stress parameters of the extracted devices), which the search
  follows.
- Fix: one 62.5 nA unit of the half-LSB reference now sources into CIN beside the 15.6 nA sink,
  which moves the threshold 62.5 nA towards the negative residuals. The dark row then reads 34.5,
  41, 14.5 and -14.6 nA at tt, ss_cold, ss_hot and ff_hot. A two-unit sink was tried first and
  gave -1, 7, -19 and -47 nA; the one-unit sink has the smaller worst corner. The corners still
  spread by 1.7 LSB, because the level gap changes with the corner, and only a VCM that tracks the
  next stage's level would remove that.

Output excursion in the settle bench's idle stretch
---------------------------------------------------

- Failure: after the redesign the settle bench still printed 2.0 uA of excursion at ss_hot.
- Cause: the bench left every row deselected from 1.6 to 2.6 us and after 4.1 us. With no pixel on
  COL the output is the whole reset current, about 6 uA, above the full-scale row's 4.1 uA. The
  logic never does this, since it selects a row at every clock once calibration starts.
- Fix: row 2 stays selected between the passes and to the end, as the logic would keep a row. The
  excursion is judged from 1.6 us, once every row has had its first reset; before that the bench
  reads rows in their power-up state, which the logic's calibration never does. The excursion is
  then 0.19 uA at ss_hot.

Noise budget by term
--------------------

The noise row holds at every corner on the revised scheme. The table below splits the noise
bench's figure at ff_hot, its worst corner at full scale, into the lines of the plan's budget.
Each line is the root sum of squares of the devices that it holds, referred to the pixel gate,
from ``.noise`` with a summary per device (``make noise-terms CORNER=ff_hot``, on the schematic,
2026-12-24). The largest single terms at full scale are MT (256 uV), MP_out (226 uV), MP_in
(214 uV), RSUB (204 uV) and MSUB (164 uV). The join switch MGJP adds 98 uV, because its channel
resistance sits in the gate line.

.. list-table::
   :header-rows: 1

   * - budget line
     - budget (mV)
     - dark (mV)
     - full (mV)
   * - MT itself
     - 0.25
     - 0.19
     - 0.26
   * - I_sub and the centring current
     - 0.45
     - 0.11
     - 0.29
   * - MP_in and MP_out
     - 0.35
     - 0.18
     - 0.33
   * - I_col
     - 0.20
     - 0.04
     - 0.11
   * - conveyor amplifier and VREG
     - 0.30
     - 0.04
     - 0.09
   * - DAC at the found code
     - 0.20
     - 0.07
     - 0.19
   * - bias lines after their filters
     - 0.15
     - 0.05
     - 0.14
   * - the rest
     - 0.15
     - 0.00
     - 0.00
   * - total
     - 0.77
     - 0.30
     - 0.58

Every line is inside its budget. I_sub and the bias lines gained the most from the degeneration
and the filters; MP_in and MP_out are at their line and are the next lever if the figure must
fall.


Output excursion on the drawn cells
-----------------------------------

- Failure: with the four drawn cells in the column, the settle bench prints 2.99 uA of excursion
  at tt and 4.41 uA at ff_hot (0.70 and 0.83 uA at the slow corners), against 1 uA (CI run of
  commit f917acc). On the schematic it was 0.19 uA at ss_hot.
- Cause: a spike of under 1 ns when RSTMODE rises after the bright row. Its charge is about 2 fC,
  which 1 fF of coupling from a full-swing edge into S gives, and the next stage's node turns it
  into current. The drawn subtractor and conveyor add that much coupling from the switch controls
  and the row lines. Slower control edges or a shield over S would cut it.
- Attempts: the first cut made before it broke and put 69 uA into the next stage; the split gate
  line with break-before-make switches, MP_out held through the reset and a row kept selected
  brought it to 0.19 uA on the schematic; the drawn cells brought it back to 2.99 to 4.41 uA.
- Status: met since the subtractor was redrawn with a VSS strip between S and X (review finding
  E3): 0.33, 0.78, 0.58 and 0.31 uA at tt, ss_cold, ss_hot and ff_hot in the CI run of commit
  9c5c05c.

Dim row bench at the untrimmed code
-----------------------------------

- Failure: on the drawn cells, with the DAC held at code 0, ``dim_after_dark`` missed its 100 ns
  at ss_cold.
- Cause, first guess: the dim bench held the DAC at code 0. At the slow corners the untrimmed
  offset is -266 and -352 nA, so the 0.5 uA dim row read 0.15 uA or less alone and the dark rows
  pulled the output instead of pushing 100 nA into it.
- Change: a first run of the bench reads one row at code 0 and at code -32, which gives the DAC
  step, and the code that trims the dark row follows from it. The other runs apply that code.
  At ss_cold the step is -33.6 nA, the code -8, and the trimmed dark row reads 1.3 nA. The dim
  row then reads 419.6 nA alone and 322 nA with the dark rows pushing.
- Result: 110.4 ns at ss_cold, so the untrimmed code was not the cause (``signoff sim`` of the
  dim bench at ss_cold on the drawn cells, 2026-12-24). The tail is a single slow pole of about
  20 ns: the output reads 297, 313, 320 and 324.6 nA at 3650, 3670, 3690 and 3750 ns.
- Status: listed in ``signoff/pending``. The slow pole at a 0.3 uA output is not found yet.

Frame run lost on a repeated time stamp
---------------------------------------

- Failure: one of the ss_hot frame-mismatch samples gave no figure: the waveform reader found
  the time 21.051 us printed three times and refused the file.
- Cause: after a breakpoint ngspice took steps below the printed precision of wrdata, so equal
  times were printed for distinct points. The reader had required every time to rise.
- Fix: the reader keeps the last of the points printed at one time, and still refuses a time
  that falls. A test holds a repeated time. The sample then reads 124.7 nA.

Dark spread over its row at ss_cold and ff_hot
----------------------------------------------

- Failure: ``dark_spread`` spans -69.9 to 128.2 nA at ss_cold and -108.7 to 70.2 nA at ff_hot
  (mean and 3 sigma of ten samples, CI run of commit f917acc), against 100 nA.
- Cause: the corners' systematic offsets after the threshold centring (+41 nA at ss_cold,
  -15 nA at ff_hot) add to a 3 sigma of 70 to 90 nA. The centring is a fixed current, so it
  cannot follow the corner-dependent gap between VCM and the read level.
- Status: met with the common-gate output, whose VCM is a replica of S at a dark read: the mean
  and 3 sigma span 18.7 to 60.2, -26.2 to 73.3, -17.5 to 93.6 and 16.5 to 90.9 nA at tt,
  ss_cold, ss_hot and ff_hot (CI run of commit 9c5c05c). The pixel's share of the spread has not
  been measured apart.
- Third attempt, not kept: during calibration the comparator's VCM was taken from IOUT itself
  through a transmission gate at the subtractor's IOUT pin, and parked on the bias cell's diode
  replica otherwise, so that the search decides with S at the level that a dark read sees.
  Without mismatch the corners spread further than with the replica, because the replica's gap
  had been cancelling part of a corner drift of the comparator's own threshold at ff_hot. With
  mismatch the row was still missed at ss_cold and ff_hot, so the change was dropped.
- Analysis: the sigma, not the mean, sets the row. The DAC step is about 33 nA, so the
  quantisation alone gives 9.7 nA of sigma, and a zero mean at every corner would still need the
  other terms (pixel, comparator, DAC DNL) under 31 nA of sigma together. The three
  attempts moved the mean and left the sigma where it was. Cutting it needs the pixel's parts
  measured apart and a finer trim step, which is a redesign of the DAC and the search, and the
  row stands missed with its best figure (CI run of commit f917acc) in ``signoff/pending``.

Scene-change row clipped at ss_hot
----------------------------------

- Failure: the first scene-change run read its row at 1.3 nA at ss_hot with the overexposed rows
  kept, so the error of the changing scene could not be taken there.
- Cause: the bench reads the column untrimmed, and the untrimmed offset at ss_hot is about
  -350 nA. The strobe gave the row about 0.5 uA at tt, which that offset took to zero, where the
  output clips.
- Fix: the strobe gives the row about 1 uA at tt and 0.34 uA at ss_hot. The error is the leak of
  the overexposed rows' MR on COL, so it adds to any row read, and a brighter row measures it as
  well. Recorded at the four corners in the README (``make scene-change`` at commit f917acc).
  The bench now fails when the row reads below 100 nA with the scene kept, so a clipped row can
  no longer print an error figure.

Frame samples stopped on KLU
----------------------------

- Failure: on ngspice's KLU solver, several frame-mismatch samples at ss_hot stopped with
  "timestep too small", on the bias cell's node NSR, on BYPASS or on VBP, and a frame sample at
  tt stopped the same way on VBPC.
- Cause: not found. The nodes named are bias lines and the bias bypass control, which should
  sit still once the bias is up, as in the KLU stall at ff_hot.
- Fix: the frame bench runs on ngspice's default solver at every corner, CI's tt runs and
  ``make frame-mismatch`` alike. In the CI run of commit f917acc its three tt runs ended
  normally in 37 to 39 minutes each, side by side. The twenty samples of ``make frame-mismatch``
  at ss_hot and ff_hot all ended on it at the same commit (README, frame over mismatch).

Frame dark rows over 100 nA at the hot corners
----------------------------------------------

- Failure: in ``make frame-mismatch`` (commit f917acc, 2026-12-25) every sample's worst dark row
  is over 100 nA at ss_hot (110.9 to 166.6 nA) and ff_hot (131.9 to 206.9 nA). The
  specification's frame row, 100 nA, judges tt only, where CI's three samples read 26.9 to
  54.2 nA, so no row fails; the figure is kept here because a user reading a frame at 70 C sees it.
- Cause: the photodiode junction's reverse current over the 32 us frame. The dark bench at the
  same commit gives 129.6 nA at ss_hot and 207.9 nA at ff_hot of dark signal for one frame,
  against 11.6 nA at tt; the offset left after calibration (dark_offset, at most 69.6 nA over
  ten samples) adds to it.
- Status: not fixed. It is a property of the kit's diode at temperature, not of the readout. The
  datasheet states the dark signal of a frame at each corner apart from the offset.

Pixel spread taken between runs
-------------------------------

- Failure: the model bench's first pixel deck ran one pixel a run with ten seeds and gave a
  pixel-to-pixel sigma of 106 to 118 nA at tt, while the column's rows differ by far less within
  one mismatch run.
- Cause: the kit's models draw part of their mismatch once a run, so every device of a run moves
  alike. Two pixels in one run at the same seeds differed by 1 to 15 nA while both moved by up to
  170 nA from seed to seed. Calibration removes that common part with the column's offset.
- Fix: the model bench puts 32 pixels in one run and takes the spread between them (6.6 nA at tt).
  The comparator and DAC terms still come from one readout a run over five seeds, so they hold
  the per-run part as well and are an upper bound of the spread between columns.

Photodiode drained by gmin in the model bench
---------------------------------------------

- Failure: the model bench's dark deck gave a dark current of 1989 fA at tt, where the dark bench
  reads a few nA of output over a frame.
- Cause: the deck had ngspice's default gmin, 1e-12 S, across every junction of the floating
  photodiode node, which discharged it by about 2 pA. The same default had also lowered the node
  held through 1 Tohm for the capacitance run, which then read 32.9 fF instead of 29.3 fF.
- Fix: the model's pixel decks set gmin to 1e-15 S, as the column benches do. The dark current at
  tt is then 62 fA, almost all of it the kit junction's reverse current.
- Failure and fix, same deck: at ss_hot the capacitance then read 42.9 fF, because the junction's
  reverse current at 70 C (about 5 pA) through the 1 Tohm hold resistor pulled the node away
  from its held level. The hold resistor is 1 Gohm, which moves it a few mV only.

Start-up reset longer than the plan
-----------------------------------

- Failure: the logic bench, held to the plan's start-up timing, found that row 0's RST falls 350 ns
  and RSTMODE 400 ns after the first clock, so the first clock in read is clock 5, not clock 3,
  and ``done`` rises at clock 18, not 16.
- Cause: ``column_ctrl`` ends row 0's start-up reset as it ends a frame row's, with RST falling
  slowly in the low half of clock 4 while RSTMODE holds the diode loop to its end (review finding
  R3), after the two clocks that reset every row.
- Status: kept, since the search still ends by clock 20 (cal_clocks 18 at every corner). The bench
  prints both as plan departures, apart from its failures, and they stand in ``signoff/pending``
  as a listed miss.

Flow traps
----------

- Failure: the stock flow's synthesis stopped at ``column_ctrl.sv`` line 79 (a ternary after
  ``return``). Later, the first SDC gave the outputs a ``-min`` delay without ``-add_delay``, which
  silently dropped the falling-edge ``-max`` delays, and a clean route left an empty DRC report
  that looked like a truncated one.
- Cause: Yosys's built-in Verilog reader, the SDC's replace semantics, and the router writing an
  empty report when it finds nothing.
- Fix: the flow reads the RTL through slang, every output delay after the first has
  ``-add_delay``, and the flow script holds the report's count against the router's own
  ``detailedroute__route__drc_errors`` metric and fails on a mismatch.

Comparator ramp too narrow at ff_hot
------------------------------------

- Failure: in the CI run of commit c7985f5 the model bench stopped at ff_hot with "the decision
  never changes over the sweep". Seed 3's ramp, from 160 nA below the zero of S to 20 nA above
  it, left the comparator's decision at 0 throughout.
- Cause: the threshold is taken against the current at S with IOUT held at VDD - 0.8 V, while the
  comparator sees S near VCM, and that difference moves with the corner. At tt the threshold sat
  74 nA above the zero, and at ff_hot seed 3's threshold sat on the other side of the zero. An
  earlier ramp of 100 clocks had passed at ff_hot, and it was cut to 60 clocks to save time
  without a run at every corner.
- Fix: the ramp spans 200 nA below to 120 nA above the zero at 4 nA a clock (commit 86758d9), and
  ``make model-records`` then ended at all four corners.


Comparator clock gated by the logic
-----------------------------------

- Failure: with the comparator's clock gated by the logic, so that it ran only while CAL was
  high, the nominal ss_cold sample of the calibrate bench chose trim code -10 and read a dark row
  of 73.1 nA (commit 18b78e7). With the free-running clock the same circuit chooses -9 and reads
  40.1 nA (commit 781b192), both ``signoff sim`` of the calibrate bench (2026-12-26).
- Cause: not found. The gated clock reaches the comparator about 2 ns after the logic's clock
  (the gate, the bridge and the kit buffer), and at ss_cold, where the threshold already sits
  41 nA off centre, the search then ends one code away. The gate also left the enable's margin
  at the AND gate untimed by the flow, which infers no clock gating check at a gate that drives
  only a port.
- Fix: the comparator keeps the free-running clock and its own gating by EN, at the cost of the
  clock's edges in every run. With no clock edge in the plain benches, the trapezoidal rule also
  rang at the held IOUT, so the gated clock had needed Gear in every column bench.

Logic's row lines without their buffers
---------------------------------------

- Failure: with the logic's row lines, SAMPLE and DONE taken from its bridges without the kit
  buffer, ss_cold sample 3 of the calibrate bench stopped on d_cosim's "time reversal ... in
  Icarus Shim VPI" at 3.25 us (``signoff sim`` of the calibrate bench at the four corners with
  ten samples, commit 781b192, 2026-12-26). The other 43 runs ended.
- Cause: d_cosim cannot take back a step of the Icarus simulation. When ngspice abandons an
  analog step that ended after a logic event, the logic is already ahead, and the shim prints the
  error. Whether that happens depends on the whole circuit and its mismatch draw, which the
  buffers and the DAC's units both change.
- Fix: the row lines, SAMPLE and DONE keep their buffers, and all 44 calibrate runs and the
  frame's three end in the CI run of commit 406a440. The hazard itself remains in every bench that
  runs the logic, and the notes on ``xtrtol`` and on ``reltol`` record how a looser step control
  brings it out.

Trapezoidal ringing in the settle bench
---------------------------------------

- Failure: at the slow corners IOUT alternated by about 0.5 uA at every time point for about
  48 ns after each rising RSTMODE, and ``output_excursion`` read the ringing (review finding E9).
- Cause: the trapezoidal rule does not damp a stiff pole, and the mode edges excite one at the
  output. A Gear run of the same deck decays smoothly.
- Fix: the settle bench integrates with Gear, in the pixel and subtractor configurations too. The
  other benches keep the trapezoidal rule, because they take their figures at a clock edge, where
  the clock's breakpoint restarts the integration, or from the next row select on, about 350 ns
  after the ringing has died. In the CI run of commit 406a440 the excursion is 2.20, 0.58, 0.68
  and 3.97 uA at tt, ss_cold, ss_hot and ff_hot, against 2.99, 0.70, 0.83 and 4.41 uA in the CI
  run of commit 78f2eb1, and the settling times agree within 0.1 ns.

CI over its aim
---------------

- Failure: CI took 71 to 75 minutes on 8 cores (CI runs of commits c7985f5 and e5bc142) and 54
  minutes in that of commit 78f2eb1, against the plan's 30. The clean-clone CI of commit 1028375
  used about 530 minutes of CPU, which is three to four hours on a 2-core machine, longer than
  CI's 120 minutes.
- Cause: the column benches simulate the whole column, 4839 circuit equations (4223 in the plain
  benches, which drive the rows themselves), and device evaluation took 70% of the analysis time
  (ngspice's rusage over the first 2 us of the calibrate deck at tt). Of the 4839, the 60 rows
  that the calibrate bench never reads and the repeated units of the trim DAC (230 transistors
  in all) and of the comparator account for more than half. ngspice also lowers its
  truncation-error factor trtol from 7 to 1 for the whole circuit once it holds an XSPICE device,
  as the logic's bridges are.
- Fix tried, and not kept: the calibrate and frame decks set ``xtrtol=7``. The CI run of that
  change (commit c2175ae, clean clone beside ``../shared``, empty HOME, 2026-12-25) took 47
  minutes and failed: 17 of the 22 calibrate runs at ss_cold and ss_hot stopped with d_cosim's
  "time reversal ... in Icarus Shim VPI".
- Fixes tried, and not kept: the comparator's clock gated by the logic, and the logic's row lines
  without their buffers (the two notes above).
- Fix: fewer equations, with the same corners, samples, rows and accuracy settings.

  - The trim DAC's unit groups (the 128-unit reference diode, the 4 units of its bias and cascode,
    and the 2 to 32 units of each bit) and the comparator's two diode groups are each one device
    with ``mult``. The kit draws the threshold mismatch of such a device with its sigma divided by
    the square root of mult times W times L, which is the spread of that many units in parallel,
    and ``m`` multiplies its current. When the DAC is drawn in units, LVS merges the parallel
    units into the same device.
  - The rows that a bench never reads are one off-pixel load, ``pixel_rows``, which
    ``spice/pixel_rows.py`` types out from the drawn pixel's extraction with every device and
    capacitance multiplied by the number of rows. Its row lines are driven by one driver as strong
    as theirs together, with all their wire. ``column_lumped`` keeps rows 0 to 3 as pixels and
    serves the calibrate bench and the plain benches. The frame keeps all 64 rows.

  A shorter power-on hold was not tried, because it needs bias filters that charge faster, a
  change to the drawn bias cell.

  CPU of one ``signoff sim signoff/column.toml BENCH --corner tt --samples 0`` (user time, its
  extraction included, 2026-12-26): before, at commit 1028375 with up to seven other runs on the
  8 cores; after, at commit 406a440 for calibrate (with one other run) and the frame (alone, as
  ``make column`` runs it), and at commit 781b192, whose other benches are the same, with at most
  two others. Runs a CI is the number of runs of the bench in one ``.ci/run``, the cell
  configurations and the planted faults included. Every bench already saved only the nodes that
  its figures use.

  .. list-table::
     :header-rows: 1

     * - bench
       - simulated
       - equations, before and after
       - CPU s, before
       - CPU s, after
       - runs a CI
     * - calibrate
       - 7.65 us
       - 4839, 2383
       - 206
       - 82
       - 44
     * - frame
       - 57.6 us
       - 4839, 3799
       - 1910
       - 1282
       - 3
     * - model
       - ten decks
       - 2003 in its column decks
       - 460
       - 232
       - 4
     * - transfer
       - 6.0 us
       - 4223, 2003
       - 122
       - 30
       - 16, of which 4 in the model bench
     * - dim
       - 11.7 us in three runs
       - 4223, 2003
       - 202
       - 62
       - 4
     * - settle
       - 4.15 us
       - 4223, 2003
       - 67
       - 25
       - 12
     * - power
       - 3.1 us
       - 4223, 2003
       - 50
       - 19
       - 1
     * - trim
       - 2.0 us
       - 4219, 1999
       - 31
       - 13
       - 4
     * - noise
       - operating point and ``.noise``
       - 4220, 2000
       - 5.3
       - 4.0
       - 4
     * - loop
       - ``.ac``
       - 791, 791
       - 2.4
       - 3.0
       - 12

  The figures of the nominal sample move by less than their resolution, at tt and ss_cold
  (before: ``signoff sim`` of each bench at commit 1028375, 2026-12-26; after: the CI run of
  commit 406a440, and ``signoff sim`` of the frame's nominal sample at that commit):

  .. list-table::
     :header-rows: 1

     * - figure
       - tt, before
       - tt, after
       - ss_cold, before
       - ss_cold, after
     * - settle ``t_settle_ns``
       - 54.935
       - 54.897
       - 59.133
       - 59.132
     * - transfer ``iout_fs_ua``
       - 5.1471
       - 5.1473
       - 5.0374
       - 5.0374
     * - trim ``offset_before_trim_na``
       - -1.750
       - -1.750
       - -263.79
       - -263.79
     * - trim ``range_min_na``
       - 1034.4
       - 1034.3
       - 1035.7
       - 1035.7
     * - calibrate ``trim_code``, ``dark_row_na``
       - -1, 34.51
       - -1, 32.94
       - -9, 40.99
       - -9, 40.07
     * - calibrate ``fs_read_ua``
       - 5.0645
       - 5.0642
       - 4.9325
       - 4.9320
     * - dim ``t_settle_ns``
       - 73.844
       - 73.80
       - 110.42
       - 110.31
     * - noise ``vn_gate_uv``
       - 605.19
       - 605.19
       - 549.79
       - 549.79
     * - power ``column_uw``
       - 74.246
       - 74.247
       -
       -
     * - frame ``dark_rows_max_na``, ``full_rows_min_ua``
       - 34.02, 4.964
       - 35.19, 4.963
       -
       -
     * - model ``iout_mid_error_pct``
       - 0.315
       - 0.315
       -
       -

  The settle bench's excursion moved from 2.99 to 2.20 uA at tt and from 0.70 to 0.58 uA at
  ss_cold, because it now integrates with Gear (trapezoidal ringing in the settle bench, above).
  The mismatch samples draw new values for every device that follows the DAC in the netlist,
  because the DAC draws fewer numbers, so their figures differ from earlier runs by chance. In the
  CI run of commit 406a440 the worst dark row of the ten samples is 76.1, 78.7, 52.6 and 51.4 nA
  at tt, ss_cold, ss_hot and ff_hot (45.1, 59.4, 50.3 and 69.6 nA in that of 78f2eb1), and the
  frame's worst of three samples at tt is 49.3 nA (54.2 nA). The sigma of the ten dark rows is 28,
  31, 27 and 26 nA (24, 33, 27 and 30 nA), so the draw moved the means more than the spread. The
  model's comparator and step sigmas, taken over five seeds, moved from 13.7 to 11.8 nA and from
  1.6 to 1.4 nA at tt for the same reason.
- State: the clean-clone CI run of commit 406a440 (beside ``../shared``, empty HOME, 2026-12-26)
  used 160 minutes of CPU (9591 s of user time, 54 s of system time) and took 33 minutes on 8
  cores, of which ``signoff run`` took 1998 s. The column ended SIGNOFF OPEN with only its pending
  rows failing, and the four cells SIGNOFF PASS. Signoff takes its runs in the order of the rows,
  so the frame's three runs, the longest, start after the 44 calibrate runs and end last.

Output against the next stage's diode
-------------------------------------

- Failure: the calibrate, frame, dark and trim benches held IOUT with an ideal source at
  VDD - 0.8 V, where the next stage's diode sits only at about 1.3 uA. At a dark read the diode
  sits 0.2 to 0.54 V below VDD, and MP_out with its cascode needs 0.55 to 0.66 V above S, so S
  could not follow IOUT at any corner. Several devices on S sat at the edge of saturation, and
  the dark row moved with the next stage's voltage.
- Fix: a common-gate NMOS, MCG (24/0.5 um, lvt), between S and IOUT takes the next stage's swing,
  and S stays low, moving only by MCG's VGS between a dark and a full-scale read. Its gate, VCG,
  comes from the bias cell one resistor drop above the NMOS cascode bias, so that S clears the
  sinks' cascodes at full scale. In calibration MCG's gate is grounded, so the next stage adds nothing
  to CIN. The sinks on S are 1/2 um units with 0.15 V across their resistors (W2), the VBN
  reference is scaled with them, and the conveyor's keep-alive sink follows the same line.
- Fix, benches: every bench that judges a row loads IOUT with the next stage's diode. The
  headroom bench sets IOUT to each end of the next stage's range with a source, which is what it
  measures.
- Result: Iout moves by at most 0.54 nA across the next stage's range at a dark and at a
  full-scale read (``output_shift``, 0.38 to 0.54 nA, CI run of commit 9c5c05c), and the worst
  dark row over ten samples is 48.1, 56.8, 59.7 and 73.5 nA at tt, ss_cold, ss_hot and ff_hot
  with the diode in place (``dark_offset``, same run).

Rows that push current
----------------------

- Failure: with MCG in place a dark level below zero cannot reach the next stage. MCG turns off,
  S rises, and the diode reads the tail of its own discharge. A bench that read the diode alone
  would show a small positive offset where the row pushes current.
- Fix: a clamp on S (MCL, one PMOS unit of 0.42/2 um in its own well) returns that current through
  the CLAMP pin, and its gate (VCLP) comes from a replica in the bias cell (MCMR and MCLR), so
  that S stops below the mirror's edge. The benches read the diode's own current, what the next
  stage takes, and count a dark read as clipped when S stands more than 100 mV above VCM (MCG
  then carries under about 3 nA). A clipped read is left out of the offset figures and fails the
  rows ``clipped_dark_reads`` and ``clipped_frame_reads``. Reading the clamp's current beside the
  diode's does not serve: S charges slowly when a row pushes a few tens of nA (its node holds
  about 200 fF), so at the sample the clamp has not yet taken the whole current.
- Fix, trim and dark benches: the trim bench reads the dark row at code -32, where it is positive
  whatever the offset, then reads the DAC's steps on a bright row (about 100 mV of swing). The
  offset at code 0 is the dark read less the -32 step. The dark bench reads at code -32 and
  takes the dark signal as the difference of its two reads. The model's column deck and its
  readout deck take the same approach. The DC searches of the headroom and noise benches compare
  the diode's current less the clamp's with zero, which at an operating point is exact.
- Result: no dark read was clipped in the CI run of commit 9c5c05c, in the 44 calibrate runs or
  the three frames. The calibration leaves a pedestal: VCM is S at about 50 nA in MCG, and the
  comparator's threshold sits half a step above zero, so the dark rows read 4 to 74 nA. The clamp
  carries 0.1 to 4.1 nA of that at a dark read, printed as ``clamp_at_dark_na``.

Cascode of the read diode at a full-scale read
----------------------------------------------

- Failure: the headroom bench's least margin is -8.3, 51.8, 20.5 and -186.3 mV at tt, ss_cold,
  ss_hot and ff_hot against 50 mV (CI run of commit 9c5c05c), and the worst device at tt, ss_hot
  and ff_hot is MPINC at a full-scale read.
- Cause: in a read MP_in is a diode through its low-voltage cascode MPINC, and MPINC's gate sits
  at VBPC, set for the 7 uA of a reset and a dark read. A full-scale read carries about 1.5 uA,
  so MP_in's VSG and MPINC's VSG both fall, X rises towards VDD and MPINC leaves saturation.
  Both devices keep their margin only if VSG of MP_in at the full-scale current exceeds MP_in's
  Vdsat at 7 uA plus MPINC's Vdsat and 100 mV, which needs a threshold magnitude of about 0.4 V. The lvt PMOS
  has less at ff_hot. MP_in itself stays saturated, and its VDS at full scale differs from
  MP_out's by the cascode's drop, a gain error of the mirror that the transfer bench includes.
- Attempts: MPINC and MPOUTC widened from 3.5 to 7 um and the cascode bias's resistor RPC
  lengthened from 40 to 50 um, both in the design. The lever left is a lower overdrive of the
  whole PMOS mirror family (MPR, MP_in, MP_out and the bias legs), which adds gate-line
  capacitance against its 150 fF limit and noise against the mirror's line, or a cascode bias
  that follows the read current.
- Status: listed in ``signoff/pending`` with the figures above.

Replica sink without headroom at ss_cold
----------------------------------------

- Failure: the headroom bench found the clamp replica's sink, four 0.42/8 um devices in series
  on the VBT line, in triode at ss_cold. VCLP sat about 0.18 V above ground, and a device on
  VBT needs about as much Vdsat as VBT's own diode.
- Fix: MCL and MCLR sit in their own wells, tied to their sources, which lifts VCLP by the body
  effect. The replica current comes from a 0.42/20 um PMOS on VBP into a 1/1 um lvt diode, MNVD,
  and the sink MNV copies it in weak inversion, where it needs about 0.1 V.

Kit bin of a many-finger device
-------------------------------

- Failure: MCLR at W = 8.4 um and nf = 20 stopped ngspice with "could not find a valid
  modelname", while W = 42 um and nf = 100 ran.
- Cause: the kit picks its model bin by W/nf, and 8.4/20 is a shade over 0.42 in floating point,
  outside the 0.42 um bin.
- Fix: MCLR is 22 fingers at W = 9.24 um, whose quotient is exact.

S in the reset phase
--------------------

- Failure: ``dim_after_dark`` reads 143.2, 144.1, 144.1 and 95.8 ns at tt, ss_cold, ss_hot and
  ff_hot (CI run of commit 9c5c05c), against 100 ns, and the bench prints that S stood 0.26 to
  0.37 V above its dark level while the dark rows pushed current (``s_rise_mv``).
- Cause: MP_out's gate leaves the gate line at each rising RSTMODE and holds the last read, and
  the switch's charge moves it by a few mV, so MP_out sources about 180 nA more through the reset
  at ss_cold. Before MCG that current went into the next stage's diode; now it lifts S into the
  clamp, about 0.3 to 0.4 V above its dark level. The next row must bring S back down, which a
  dark row does by its sample, but a dim row after dark rows that pushed current starts from
  there and settles late.
- Bench limit: the dim bench finds the code that pushes -100 nA from reads of the diode less the
  clamp at the samples, which S has not settled for a negative level. The pushed dark rows read
  -66 to -86 nA at the slow corners and +32 nA at ff_hot, so ff_hot's figure is not taken on the
  case that the row intends.
- Status: ``dim_after_dark`` stays in ``signoff/pending``. The remedies are a held gate with less
  injection (a compensated switch on GP_OUT) or a stronger path that holds S at VCM through the
  reset only.

Noise with less degeneration
----------------------------

- Cost: with 0.15 V across the sinks' resistors instead of about 0.3 V, the sinks' noise current
  grows, and the noise at full scale is 677, 608, 632 and 749 uV at tt, ss_cold, ss_hot and
  ff_hot (CI run of commit 9c5c05c), against 605, 550, 579 and 655 uV with the transmission-gate
  output (CI run of commit 406a440). The figures now take the next stage's diode out of the
  total; its own share is 374 to 492 uV. The settling row went from 54.9 to 64.8 ns to 59.6 to
  82.2 ns over the corners, mostly the slower S node that MCG's gate capacitance brings at low
  current.
- Reset state: the gate carries 228, 264, 307 and 234 uV in reset over the same band
  (``vn_reset_uv``), and its root sum with the read figure is 714, 663, 702 and 785 uV
  (``vn_total_uv``). The reset loop's noise reaches far past 20 MHz and the reset freezes all of
  it, so the held noise is larger than the in-band figure.

CI time with the common-gate output
-----------------------------------

- Failure: the CI run of commit 9c5c05c used 223 minutes of CPU against 200, and 50 minutes on
  8 cores.
- Cause: the frame's three runs took 1894 s each in that run, side by side, where one frame run
  took 1289 s alone at commit 406a440, and the 44 calibrate runs grew as well. The new output's
  devices are few, so the extra time goes into the solver's steps. S swings into the clamp at
  every reset phase, which is the likely reason, but it has not been measured apart.
- The CI run of commit e871f58 used 583 minutes of CPU and 2 hours 7 minutes, with another sweep
  beside it for 43 minutes. Its frame runs took about 90 minutes each. How much of that is the
  bias cell of that commit and how much the load has not been measured apart.
- Status: listed in ``signoff/pending``.

Margins of extracted devices
----------------------------

- Hazard: ngspice's ``show`` cuts device names at 20 characters, and an extracted cell's devices
  are renumbered. The headroom bench therefore places the cells at the top level under short
  names, and ``column_readout.headroom`` looks each device up in the simulated netlist and names
  it after the schematic device with the same model, gate and channel nets. A finger that
  extraction draws with drain and source swapped reports a negative VDS, so its magnitude is
  taken.

Calibrate bench's full-scale row short of 250 mV
------------------------------------------------

- Failure: the calibrate bench exposed row 3 with a fixed 4.1 nA, which swung its gate 220 mV at
  the slow corners and 283 mV at ff_hot, so ``function_corners`` judged the slow corners on less
  than full scale. At ss, 70 C, 1.62 V with low passives the read was 3.97 uA (``make crossings``
  at commit 9c5c05c).
- Fix: the strobe is sized in the run as in the settle bench. It runs until the gate has fallen
  250 mV below its level at the end of the reset, and the bench prints the swing
  (``fs_swing_mv``).

Full-scale row still rising after its sample
--------------------------------------------

- Failure: held selected for 3 us with no reset, a full-scale row read 1.08, 1.30, 1.28 and
  0.83% below its held value 100 ns after row select at tt, ss_cold, ss_hot and ff_hot, and
  settled to 0.5% only after 523, 797, 812 and 301 ns (``signoff sim signoff/column.toml settle``
  at commit e070abd). The settle bench had taken its final value 145 ns after the select, where
  the drift since the sample is under 0.05% of full scale, so it printed 59.6 to 82.2 ns.
- Cause: S falls about 130 mV at a full-scale step. MCG's gate charge couples the step into VCG,
  and MSUBC's overlap and the wiring couple it into VBNC. VCG had no capacitor and feeds the NMOS
  reference through RCG, so VBNC_R and VBN_R moved with it, and the filtered lines VBN and VBNC
  came back through their 250 ns filters over about a microsecond. MSUB and the DAC's sinks follow
  VBN through their degeneration.
- Fix: CFN and CFC of five units (2.6 pF), a 1 pF capacitor CCG on VCG, and the NMOS reference
  at four times its current (MPN, MNR and MNRC four times as wide, RNR, RNC and RCG a quarter as
  long), so that VBN_R is a quarter of its old impedance. Five units alone were enough for the
  settling, but the filter capacitors then charged from MPN's 2 uA alone and were still tens of
  millivolts short when the calibration began, and the dark offset missed its limit. At four
  times the current they charge within the 3 us reset again. The settle bench now holds the
  full-scale row for 3 us and judges it against its value at the end of the hold, with the gate's
  own droop taken out.
- Result: settling 56.5, 61.9, 70.9 and 60.6 ns at tt, ss_cold, ss_hot and ff_hot, and 62.5 ns
  at ff, 1.62 V, 70 C, with Iout within 0.13% of its held value at 100 ns in every case
  (CI run of commit e871f58, and ``signoff sim crossings/column.toml settle --corner
  ff_70c_1v62_rc_low`` at that commit).

Dark rows higher with the stronger NMOS reference
-------------------------------------------------

- Failure: after the bias cell's change the calibrated dark rows centre near 55 to 66 nA, and the
  mean and three sigma of the ten samples reach 114.8 nA at ss_hot and 105.2 nA at ff_hot
  against 100 nA (``dark_spread``, CI run of commit e871f58). At commit 9c5c05c the upper ends
  were 93.6 and 90.9 nA, with the mean at ss_cold near 18 nA. No dark read was clipped.
- Cause, likely but not measured apart: the search now runs on bias lines that are settled and
  steady, so the pedestal is the one that VCM sets, a dark read of about 50 nA, plus up to one
  trim step of 38 nA. The offset at code 0 also moved by about +220 nA, because the NMOS
  reference's resistors are a quarter as long and their end resistance counts more.
- Status: listed in ``signoff/pending``. The lever is a lower VCM target (MCMR wider, or less
  current from MPVS), which keeps the pedestal positive and centres the rows lower.

CI over its 120 minutes on a slower machine
-------------------------------------------

- Failure: the CI run of commit b620f28 did not end within CI's 120 minutes. On a slower machine
  one nominal calibrate run at tt took 443 s of CPU at commit ac02797 and 246 s at commit 406a440,
  whose run the table in the note on CI over its aim gives as 82 s: machines differ about
  threefold in speed. At 443 s a calibrate run and about 90 minutes a frame run, the column's 44
  calibrate and three frame runs alone needed close to 9 hours of CPU.
- Cause: tolerances far tighter than the figures need. The decks ran at reltol 1e-4, and the
  logic's co-simulated Icarus made ngspice set the truncation-error factor to 1 for the whole
  circuit, seven times under SPICE's default. The factor could not be raised while the logic ran
  in Icarus: a looser step control makes ngspice abandon more steps that end after a logic event,
  and Icarus cannot step back (the notes on xtrtol and on the logic's row lines above).
- Fix:

  - The logic fixtures run ``rtl/column_ctrl.sv`` as ngspice's own XSPICE gates and
    flip-flops, which Yosys synthesises (``benches/fixtures/logic_gates.py``), and the imager's
    row decoder as XSPICE gates typed out by ``benches/fixtures/control.py``. Event-driven
    gates step back with the analog solution, so the time-reversal hazard is gone. A flop's
    output follows its clock by 1 ns and the decoder answers in 1 ns, as the co-simulation did,
    and a decoded line rises 3 ns later than its decode. With the old tolerances the nominal
    calibrate figures at the four corners moved by under 0.2 nA.
  - The decks run at SPICE's defaults, reltol 1e-3 and ``xtrtol=7`` where the logic's gates are
    present (commit 43ff039).

  ``signoff sim signoff/column.toml BENCH --samples 0``, one thread each on the slower machine
  (2026-12-27): before, at commit ac02797 (calibrate at tt and the other benches) or from the CI
  run of commit e871f58 (calibrate at the other corners); gates alone, commit 43ff039 with
  ``options = "reltol=1e-4"``; after, commit 43ff039. Commit 43ff039 with ``options =
  "reltol=3e-5"`` gives 46.46 nA and 5.0170 uA at tt.

  .. list-table::
     :header-rows: 1

     * - figure
       - before
       - gates alone
       - after
     * - calibrate tt: dark row (nA), full-scale read (uA), CPU (s)
       - 46.53, 5.0170, 443
       - 46.45, 5.0171, 417
       - 46.26, 5.0172, 136
     * - calibrate ss_cold
       - 53.75, 5.2421
       - 53.75, 5.2421, 393
       - 53.88, 5.2422, 123
     * - calibrate ss_hot
       - 61.56, 4.7587
       - 61.52, 4.7587, 385
       - 61.55, 4.7589, 127
     * - calibrate ff_hot
       - 73.37, 4.8930
       - 73.19, 4.8929, 427
       - 73.48, 4.8931, 146
     * - settle tt: settling (ns), excursion (uA), CPU (s)
       - 56.53, 0.2772, 161
       -
       - 56.51, 0.2775, 99
     * - transfer tt: full scale (uA), CPU (s)
       - 5.2094, 131
       -
       - 5.2095, 93
     * - dim tt: settling (ns), CPU (s)
       - 102.56, 291
       -
       - 102.02, 181

  The trim codes are the same in every run (4, -6, -6 and 8).

  The CI run of commit 43ff039 (clean clone beside ``../shared``, empty HOME, 2026-12-27) took
  52 minutes on 8 cores and 17109 s of user time, against 2 hours 7 minutes and 34999 s for that
  of commit e871f58. Its continuous figures agree with that run's: settling within 0.05 ns,
  offsets before trim within 1.1 nA, the trim range within 0.03 nA, full scale within 0.3 nA and
  the model's agreement within 0.006 points. Its decisions did not: 9 of the 40 calibrate
  samples ended one trim code away, with dark rows up to 27 nA apart (the others within 2.4 nA),
  the worst dark row of frame sample 3 went from 59.3 to 83.4 nA, and the model's FPN sigma at
  ff_hot went from 0.41 to 1.33% of full scale. The
  comparator decides from a small imbalance that its latch regenerates within a clock, and the
  looser step control changes that imbalance. At ss_hot, samples 1 to 4 end on codes -6, -4, -7
  and 5 at commit 43ff039 with ``options = "reltol=3e-5"``, as in the CI run of commit e871f58,
  and on -6, -4, -6 and 4 at commit 43ff039. With ``options = "reltol=3e-4 xtrtol=7"`` they end
  on the codes of the run at 3e-5, but ff_hot sample 4 ends on 19 where that run gives 18; with
  ``options = "reltol=1e-4 xtrtol=7"`` the four samples at ss_hot and the four at ff_hot all end
  on its codes. The model's comparator sigma at tt is 25.2 nA at reltol 1e-3, 18.5 nA at 3e-4
  and 12.8 nA at 1e-4 (the model bench at commit 43ff039, its ``readout_offsets`` deck at 3e-4,
  and the CI run of commit e871f58).
- Fix, second part: the decks whose figures rest on the comparator's decisions, the calibrate
  and frame benches and the model's ``readout_offsets`` deck, keep reltol 1e-4 themselves; the
  truncation-error factor stays at 7.
- Tried and not kept, as options added to the commit of this note (calibrate at tt unless
  named):

  - Device bypass, with ``options = "reltol=1e-4 bypass=1"``, saved a third of the time but
    read the dark row at 35.5 nA against 46.4 nA. With a 5 ns step cap and ``xtrtol=7`` as well,
    the dim bench read 85.2 ns against 102.6 ns.
  - A 5 ns step cap in the decks, with ``options = "reltol=1e-4 xtrtol=7"``, moved the dark row
    at ff_hot from 73.2 to 59.4 nA, and with ``options = "reltol=1e-4"`` the dim bench from
    102.6 to 90.8 ns. The photodiode strobes and the benches' ramps are behavioural sources of
    time with no breakpoints, which a long step can pass over. The looser reltol of the trial in
    the note on the frame bench ran with a 10 ns cap, which is the likely reason that its dark
    offsets moved.
- Result: the CI run of commit 85bb60d (clean clone beside ``../shared``, empty HOME,
  2026-12-27) took 1 hour 19 minutes on 8 cores and 24285 s of user time (405 minutes). All 44
  calibrate runs end on the trim codes of the CI run of commit e871f58, with dark rows within
  0.7 nA of it; the frame's worst dark rows are 46.7, 61.0 and 59.4 nA against 47.0, 61.8 and
  59.3 nA, and the model's FPN sigma 0.33 to 0.42% of full scale against 0.37 to 0.45%. The
  frame runs took 47 to 51 minutes each, against about 90 in that run.
- Found in that run: the model's pixel sigma, from its ``pixel_reset`` deck at reltol 1e-3, came
  out at 7.6 nA at ss_hot against 15.9 nA in the CI run of commit e871f58, and its FPN sigma at
  0.35% against 0.45%. Each pixel's error there is the charge that its reset switch leaves on the
  held gate. Fix, third part: ``pixel_reset`` keeps reltol 1e-4 as well. ``signoff sim
  signoff/column.toml model`` at the commit after 85bb60d (2026-12-27) gives the pixel sigma,
  the comparator sigma and the FPN sigma of the CI run of commit e871f58 at all four corners to
  within 0.0001 nA, 0.0004 nA and 0.0001 points (FPN 0.37, 0.44, 0.45 and 0.41%), and the
  model's error within 0.007 points.
- Status: 405 minutes is still over the 200 minutes of CPU that the work allows, and on a 2-core
  machine of this speed CI would take about three and a half hours; listed in
  ``signoff/pending``.

Row line held high by a decode glitch
-------------------------------------

- Failure: in the first cut of the XSPICE row decoder, each line was a 7-input AND with a 3 ns
  inertial rise, standing for the ``#(3, 0)`` of ``benches/fixtures/row_decoder.sv``. In the
  calibrate fixture run alone at tt, SEL3 rose with SEL2 at the change from row 1 to row 2 and
  never fell, and the calibrate bench read a dark row at 5.5 uA at tt and ff_hot.
- Cause: the address bits come back through the kit buffers and cross mid-supply about 100 ps
  apart, so the decode of row 3 (address 1 to 2 through 3) pulses for about 100 ps. ngspice's
  inertial gate posted the rise 3 ns on and did not take it back when the decode fell.
- Fix: each line is its decode ANDed with a copy of the decode 3 ns late (a transport delay), so
  a line rises 3 ns after a steady decode and falls 1 ns after it ends, and a pulse shorter than
  3 ns never reaches it. The row decoder now exists twice, in SystemVerilog for the logic bench
  and as XSPICE gates for the transistor benches; ``tests/test_logic_gates.py`` checks that the
  typed-out gates select the addressed row alone, for SEL and RST, and every row on row_all.
  Their delays are not checked against each other by a test.
