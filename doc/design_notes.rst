Design notes
============

Each design failure met while building the column is kept here with its cause and its fix.
Figures name the run that gave them.

Photodiode junction with no capacitance
---------------------------------------

- Failure: a photodiode given ``area=25e-12`` had no capacitance and no leakage.
- Cause: the kit's ``sky130_fd_pr__diode_pw2nd_05v5`` takes its area in square micrometres and its
  perimeter in micrometres, as its MOS devices take W and L.
- Fix: ``area=25 perim=20`` for the 5 um x 5 um junction, which gives 25.8 fF at 0.7 V reverse
  (pixel block run at tt, hand deck).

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
  and a start-up pull-down discharges its gate line while the line sits near VDD. Its output
  settles within 5 nA in 0.43 to 0.54 us from the supply ramp over the three corners (hand decks
  with a stand-in bias and tight tolerances). The benches hold the logic in reset for 0.9 us after
  the supply is up, as a power-on reset would, so the search never starts on a moving bias.

Trim DAC and comparator over their budget lines
-----------------------------------------------

- Failure: the offset budget gives the DAC's DNL at the found code and the comparator's offset
  15 nA each at 3 sigma. The DAC's code -1 to 0 step has a 3 sigma of 18 nA (20 mismatch seeds),
  and the comparator's threshold 17.5 nA about a mean of 16.5 nA (10 seeds). The systematic
  threshold moves from +19.5 nA at tt to +25.5 nA at ss_cold and +10.5 nA at ff_hot, where
  15.6 nA was intended (hand decks at each corner).
- Cause: the DAC's mismatch follows the units' overdrive more than their area, so wider units were
  worse and longer ones slow the start-up. The comparator's spread was not split between its
  input pair and its half-LSB sink.
- Status: no fix yet. The ``dark_offset`` row carries both, and its result is in the README.

Readout noise at full scale
---------------------------

- Failure: ``noise`` at tt gives 392 uV at dark and 4060 uV at full scale, against 1000 uV.
- Cause: at a 250 mV swing MT carries about 0.15 uA, so its gm falls to 3.2 uS, seven times below
  dark. The current noise at S is dominated by I_sub (2.0 mV alone, referred to the gate), the VBN
  reference diode (1.9 mV), I_col (1.25 mV) and the VREG source (1.0 mV). The signal path is wider
  than 20 MHz already, so more bandwidth does not help. With every source ideal and using all the
  headroom, the thermal floor of the 13 uA that crosses S is still about 0.9 mV.
- Attempts (hand decks copied from the sign-off run at tt, full scale only):

  1. MIM decoupling of VBN (10 pF), VBP (5 pF) and VREG (1.8 pF): 3305 uV, but VBN then takes
     about 3.7 us to come up from its 2 uA, which calibration cannot wait for.
  2. A wider conveyor amplifier pair (0.5 to 4 um) on top of the caps: 3235 uV. Without the
     VREG cap the faster loop passes more VREG noise into COL and the total rises to 4115 uV.
  3. Decoupling sized for start-up (VBN 0.8 pF, VBP 1.8 pF, VREG 0.24 pF): 3564 uV, with VBN
     settling in 1.09 us instead of 387 ns.

- Status: the row stays open. Meeting it needs a smaller current at S at full scale or a narrower
  noise band, which is an architecture change.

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
  0.5% takes 5.3, after IOUT has slewed from where the dark row left it. With nothing pushed the same row takes 76, 95,
  117 and 64 ns (hand copies of the runs with the push set to zero); the push lowers the current
  further and leaves IOUT higher at select, which adds 12 to 29 ns. The 2 uA RSTMODE sink on IOUT
  pulls IOUT down during each reset and makes the row slower still: without it, 92 ns at tt and
  42 ns at ff_hot (hand copies).
- Status: no fix yet, listed in ``signoff/pending``. Candidates: drop the RSTMODE sink, or agree a
  keep-alive current with the next stage so that its diode never runs at a few hundred nA.
