Records
=======

These are the runs that CI does not make: sweeps and long runs started by make targets or by a
``signoff sim`` command, each named with the commit that it ran on. Failures are recorded as well.

Bias cell with 2.6 pF filters
-----------------------------

The records of the present bias cell, whose VBN and VBNC filters hold 2.6 pF, whose VCG has 1 pF
and whose NMOS reference runs at four times its earlier current.

Settling at ff, 1.62 V, 70 C (``signoff sim crossings/column.toml settle --corner
ff_70c_1v62_rc_low`` at commit e871f58, 2026-12-26, drawn cells extracted): 62.5 ns against
100 ns, with Iout 0.05% below its value at the end of the 3 us hold at 100 ns after row select.
The other crossings and ``make calibrate-30`` have not been run on this bias cell.

Common-gate output
------------------

The records of the common-gate output stage with the earlier bias cell (0.5 pF filters, no
capacitor on VCG, the NMOS reference at a quarter of its present current), with the common-gate
device (MCG) between S and IOUT and the next stage's diode in every judged bench.

Full scale with IBIAS 10% low (``signoff sim signoff/column.toml transfer calibrate --corner
ss_hot --samples 0 --at ibias=4.5u`` at commit 9c5c05c, 2026-12-26, drawn cells extracted): the
transfer bench reads 4.15 uA and the calibrate bench's full-scale read 3.90 uA, against the
4.3 uA that the work asks in both and the 4.0 uA of ``function_corners``. The calibrate bench's
row swung 220 mV there. The same command at commit d49690a, where that row is sized to 250 mV,
gives 4.15 uA from the transfer bench and 4.32 uA from the calibrate bench's read. The transfer
figure stays in ``signoff/pending``.

Crossings (``make crossings JOBS=3`` at commit 9c5c05c, 2026-12-26, calibrate at the nominal
sample only, drawn cells extracted). Every block works at every crossing and no dark read is
clipped. ``headroom_margin`` is missed at all five, always by MPINC at a full-scale read, and
``function_corners`` at ss, 70 C, 1.62 V with low passives (3.97 uA, with the calibrate bench's
row swung 220 mV rather than 250 mV at the slow corners). ``signoff sim`` ended with exit 1 and
``make crossings`` with exit 2.

.. list-table::
   :header-rows: 1

   * - crossing
     - settling ns
     - excursion uA
     - dark row nA
     - full-scale read uA
     - full_scale uA
     - trim range nA
     - loop deg
     - reset loop deg
     - noise uV
     - headroom mV
     - shift nA
   * - ss, 0 C, 1.62 V, passives low
     - 52.0
     - 0.54
     - 16.2
     - 4.52
     - 5.05
     - 1220
     - 72.1
     - 63.9
     - 677
     - -0.6
     - 0.65
   * - ss, 70 C, 1.62 V, passives low
     - 58.6
     - 0.40
     - 34.3
     - 3.97
     - 4.60
     - 1181
     - 72.3
     - 72.9
     - 696
     - 2.4
     - 0.98
   * - ff, 70 C, 1.62 V, passives low
     - 63.1
     - 0.26
     - 46.4
     - 5.02
     - 4.84
     - 1090
     - 72.0
     - 88.2
     - 748
     - -188.2
     - 0.70
   * - ff, 0 C, 1.98 V, passives low
     - 51.5
     - 0.33
     - 38.1
     - 5.26
     - 5.40
     - 1156
     - 69.6
     - 89.8
     - 827
     - -54.5
     - 0.34
   * - ff, 70 C, 1.98 V, passives high
     - 74.4
     - 0.38
     - 62.7
     - 5.25
     - 4.79
     - 1099
     - 74.2
     - 89.8
     - 681
     - -244.8
     - 0.23

Calibration over thirty samples (``make calibrate-30 JOBS=4`` at commit 9c5c05c, 2026-12-26,
seeds from 7001, apart from CI's, drawn cells extracted, the next stage's diode in place).
The aim is a worst dark row of at most 70 nA and no clipped read.

.. list-table::
   :header-rows: 1

   * - corner
     - samples with a dark figure
     - worst dark row nA
     - mean nA
     - sigma nA
     - mean and 3 sigma nA
   * - ss_cold
     - 28 of 30
     - 61.3
     - 18.0
     - 18.7
     - -38.1 to 74.1
   * - ff_hot
     - 30 of 30
     - 67.2
     - 52.1
     - 9.1
     - 24.8 to 79.4

At ss_cold two samples (70010007 and 70010023, as signoff names them) read all three dark rows at -1 to -2 nA:
their rows push current, the next stage takes nothing, and the bench gives no dark figure for
them. Those reads are clipped and count as failures. The calibration's pedestal is 18 nA on
average at ss_cold against 52 nA at ff_hot, and its sigma at ss_cold is twice that at ff_hot,
so one column in fifteen reads black in the dark there. ``make calibrate-30`` ended with exit 2.
Listed in ``signoff/pending``.

Transmission-gate output
------------------------

The records below were taken on the earlier output stage, in which a transmission gate joined S to
IOUT and the calibrate, frame and dark benches held IOUT at VDD - 0.8 V. They stay as the record
of that design at the commits that they name and are not rerun.

Crossings (``make crossings JOBS=3`` at commit f917acc, 2026-12-25, 27 minutes, calibrate at the
nominal sample only). Every block works at every crossing. The only specification row missed is
the output excursion, as at the main corners, and the stretch settling row (which gates nothing)
is missed at four of the five; for them ``signoff sim`` ends with exit 1 and ``make crossings`` with
exit 2.

.. list-table::
   :header-rows: 1

   * - crossing
     - settling ns
     - excursion uA
     - dark row nA
     - full-scale read uA
     - full_scale uA
     - trim range nA
     - loop deg
     - noise uV
   * - ss, 0 C, 1.62 V, passives low
     - 47.9
     - 1.19
     - 44.1
     - 4.76
     - 5.15
     - 1041
     - 67.8
     - 598
   * - ss, 70 C, 1.62 V, passives low
     - 53.1
     - 1.46
     - 21.9
     - 4.16
     - 4.65
     - 1026
     - 67.9
     - 629
   * - ff, 70 C, 1.62 V, passives low
     - 59.0
     - 2.53
     - -38.4
     - 5.16
     - 4.98
     - 1010
     - 66.7
     - 664
   * - ff, 0 C, 1.98 V, passives low
     - 50.4
     - 5.48
     - 40.4
     - 5.49
     - 5.45
     - 1029
     - 64.3
     - 705
   * - ff, 70 C, 1.98 V, passives high
     - 67.7
     - 3.93
     - 6.8
     - 5.36
     - 4.99
     - 1027
     - 69.9
     - 613

Full scale with IBIAS 10% low: 4.28 uA at ss_hot (``signoff sim signoff/column.toml transfer
--corner ss_hot --samples 0 --at ibias=4.5u`` at commit f917acc, 2026-12-25, with the drawn cells
extracted), against the 4.0 uA that the plan asks.

Dark signal of one frame (dark bench, a dark row read 32 us after its reset, ``signoff sim
signoff/column.toml dark --corner tt,ss_cold,ss_hot,ff_hot`` at commit f917acc, 2026-12-25): 11.6
nA at tt, 8.2 nA at ss_cold, 129.6 nA at ss_hot and 207.9 nA at ff_hot. At the hot corners it is
the kit junction's reverse current, and it adds to the offset of every dark row that a frame
reads.

Scene change (``make scene-change`` at commit f917acc, 2026-12-25, the studies configuration's
``scene`` bench, untrimmed, drawn cells as in the column's configuration). Rows 3 to 18 carry 5 nA
and sit below ground, so their MR draws from COL. Row 1 is read once with that scene kept and once
with those rows darkened after row 1's reset; the difference is the error of a changing scene
(review finding R6). Row 1 reads about 1 uA rather than a dark level, because the untrimmed
column at ss_hot would take a dark row below zero, where the output clips (design notes, scene
change row clipped at ss_hot); the error is the leak on COL and adds to any row that is read.

.. list-table::
   :header-rows: 1

   * - corner
     - row, scene kept nA
     - row, scene changed nA
     - error nA
     - per saturated row nA
   * - tt
     - 890.9
     - 952.4
     - 61.5
     - 3.84
   * - ss_cold
     - 553.6
     - 614.6
     - 61.0
     - 3.81
   * - ss_hot
     - 337.0
     - 364.8
     - 27.8
     - 1.74
   * - ff_hot
     - 1014.2
     - 1068.5
     - 54.3
     - 3.40

Each is within the plan's bound of one photocurrent, 5 nA, per saturated row (80 nA for 16
rows). The datasheet states it.

Model records (``make model-records JOBS=4`` at commit 86758d9, 2026-12-25, 8 minutes): the model
bench at the four corners, then the model's tables from the parameter files that it leaves. The
model meets the transistors within 0.32, 1.64, 1.98 and 0.75% at mid-swing at tt, ss_cold, ss_hot
and ff_hot. Its parameters:

.. list-table::
   :header-rows: 1

   * - corner
     - K'(W/L) uA/V²
     - Iref uA
     - gm uS
     - trim step nA
     - comparator sigma nA
     - step error sigma nA
     - pixel sigma nA
     - C_PD fF
     - dark current fA
   * - tt
     - 78.1
     - 5.95
     - 30.5
     - 33.5
     - 13.7
     - 1.6
     - 7.2
     - 28.9
     - 62
   * - ss_cold
     - 77.0
     - 6.26
     - 31.1
     - 33.5
     - 17.1
     - 1.6
     - 16.6
     - 31.9
     - 4.1
   * - ss_hot
     - 56.1
     - 6.22
     - 26.4
     - 32.9
     - 13.2
     - 1.8
     - 14.9
     - 32.5
     - 4934
   * - ff_hot
     - 74.5
     - 5.86
     - 29.6
     - 33.5
     - 16.9
     - 2.0
     - 24.0
     - 25.5
     - 4939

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

Frame over mismatch (``make frame-mismatch``'s ``signoff sim`` call run per corner, ``signoff sim
signoff/column.toml frame --corner ss_hot --samples 10 -j 5`` and the same at ff_hot, at commit
f917acc, 2026-12-25; the default solver, the seeds of the make target; 111 and 130 minutes side
by side with other runs). All twenty samples ended. Figures in nA except full scale.

.. list-table::
   :header-rows: 1

   * - corner, sample
     - worst dark row
     - mean of dark rows
     - full-scale rows, least (uA)
     - dark rows after a bright read, worst
   * - ss_hot 1
     - 166.6
     - 131.5
     - 4.27
     - 166.6
   * - ss_hot 2
     - 123.7
     - 85.1
     - 4.30
     - 123.7
   * - ss_hot 3
     - 124.7
     - 95.0
     - 4.11
     - 124.7
   * - ss_hot 4
     - 157.8
     - 111.0
     - 4.31
     - 153.2
   * - ss_hot 5
     - 131.8
     - 92.9
     - 4.22
     - 121.3
   * - ss_hot 6
     - 144.6
     - 110.7
     - 4.18
     - 144.6
   * - ss_hot 7
     - 136.9
     - 109.4
     - 4.34
     - 136.9
   * - ss_hot 8
     - 118.7
     - 90.6
     - 4.18
     - 118.7
   * - ss_hot 9
     - 110.9
     - 66.8
     - 4.25
     - 110.9
   * - ss_hot 10
     - 131.9
     - 98.5
     - 4.20
     - 131.9
   * - ff_hot 1
     - 206.9
     - 149.2
     - 5.16
     - 206.9
   * - ff_hot 2
     - 165.9
     - 117.5
     - 5.25
     - 165.9
   * - ff_hot 3
     - 158.0
     - 113.9
     - 4.95
     - 154.0
   * - ff_hot 4
     - 177.9
     - 126.8
     - 5.22
     - 171.1
   * - ff_hot 5
     - 201.9
     - 152.4
     - 5.16
     - 195.5
   * - ff_hot 6
     - 131.9
     - 91.7
     - 5.03
     - 131.9
   * - ff_hot 7
     - 170.3
     - 130.0
     - 5.27
     - 170.3
   * - ff_hot 8
     - 188.1
     - 135.2
     - 5.13
     - 174.5
   * - ff_hot 9
     - 142.8
     - 93.9
     - 5.18
     - 142.8
   * - ff_hot 10
     - 169.2
     - 111.8
     - 5.09
     - 169.2

The worst dark row is 166.6 nA at ss_hot and 206.9 nA at ff_hot, both in sample 1. Most of it is
the frame's dark signal (129.6 and 207.9 nA in the dark bench above), which the specification's
frame row judges at tt only. The least full-scale row is 4.11 uA at ss_hot (sample 3).

