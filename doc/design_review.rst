Design review
=============

The plan was reviewed before any circuit was built. Each finding is listed with the case that
breaks the plan, its severity, the fix and the run or test that covers it. R1 to R11 came from the
review of the plan, and C1 to C3 from a second reading of the plan and the specification, checked
against the first-cut transistors. D1 to D7 came from the review of the first cut after its
sign-off run, and V1 to V5 from the review of the revised plan. E1 to E15 came from the review of
the drawn column, W1 to W5 from the review of the output plan that followed it, and S1 from a
later reading of the settle bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Calibration resets row 0 only. Rows 1 to 63 keep their power-up gate at 0 V, read near
       5 uA, and their open reset switches leak from COL during the search.
     - high
     - Calibration asserts RST on every row first. A reset pass gives each row its own reset
       before the first frame.
     - ``calibrate`` and ``frame`` benches
   * - R2
     - A trial code applied on the edge where the latch still decides the previous bit gives a
       stale or metastable decision.
     - high
     - Two clocks a bit. The trial code is applied on the first, the comparator integrates in the
       high half of the second and latches on its falling edge, and the register takes it on the
       next rising edge. The comparator output enters the logic through one threshold.
     - ``calibrate`` bench at every corner
   * - R3
     - A short MR does not settle the reset at ss_cold, and a long one injects a large offset.
     - high
     - MR near L = 0.5 um, and RST falls with a 25 ns edge while RSTMODE keeps the diode loop
       closed. MC is an lvt device.
     - ``transfer`` bench (``reset_error_mv``) at ss_cold
   * - R4
     - MR injection, the COL step and MT's channel-length modulation add up to 0.5 to 0.7 uA of
       one sign before trim.
     - high
     - A fixed centring current at S, and a DAC range that covers the printed offset at every
       corner and is never below 600 nA.
     - ``trim`` bench at every corner, ``dark_offset`` row with 10 samples
   * - R5
     - The offset budget left out the injection spread between pixels and the full LSB of a
       zero-threshold search.
     - medium
     - The comparator threshold sits half an LSB off zero. The pixel spread has its own budget
       line.
     - ``frame`` bench with 3 samples, ``calibrate`` reads four rows
   * - R6
     - An overexposed gate below ground turns MR on, which draws its photocurrent from COL.
     - medium
     - None in the circuit. A static scene cancels through the reset, and the datasheet will
       state the error of a changing scene.
     - ``make scene-change`` at commit f917acc (2026-12-25): 27.8 to 61.5 nA for 16 rows over
       the four corners, at most 3.84 nA per saturated row (README, records outside CI)
   * - R7
     - The default gmin of 1e-12 S across the photodiode adds more dark signal than the bench's
       own dark current.
     - medium
     - gmin of 1e-15 S in every deck where a pixel integrates.
     - ``settle``, ``transfer``, ``trim``, ``calibrate``, ``frame`` decks
   * - R8
     - A mirror sized for matching has a 300 fF gate line and settles too slowly at a bright
       pixel.
     - medium
     - The mirror is sized for settling (gate line at most 150 fF), and the DAC range absorbs
       the larger spread.
     - ``settle`` bench at every corner
   * - R9
     - A long non-overlap hides the dark-to-full-scale step, and the step back into the diode
       load is never measured.
     - medium
     - Non-overlap of about 3 ns, settling timed from row select on the real sequence, and the
       step back to dark printed.
     - ``settle`` bench (``t_settle_ns``, ``t_settle_to_dark_ns``)
   * - R10
     - At full scale the gate-referred noise rises, because MT's gm falls about six times.
     - medium
     - The noise bench evaluates dark and full scale and prints the worst.
     - ``noise`` bench
   * - R11
     - The benches need 150 to 210 CPU minutes over four corners.
     - medium
     - Bounded simulated times, one thread a run, run times recorded. The trim DAC's and the
       comparator's unit groups are one device each, and the rows a bench never reads are one
       off-pixel load.
     - CI run time and CPU in the README, CPU of each bench in the design notes
   * - C1
     - The all-row reset loads COL with 64 gates. Releasing it leaves row 0 up to 1 uA off, and
       the search trims an error that later single-row resets do not have.
     - high
     - After the all-row reset, row 0 is reset alone with the readout's RST and RSTMODE timing
       before the search starts.
     - ``calibrate`` bench
   * - C2
     - ``dark_offset`` read only row 0, the pixel that the trim had just nulled, so the spread
       between pixels never entered the figure.
     - high
     - ``column_ctrl`` takes a row count. The calibrate bench sequences four rows after
       calibration and prints the worst dark row, each read after its own reset.
     - ``calibrate`` bench
   * - C3
     - A negative dark offset pushes current into IOUT, which rises to VDD over a few dark rows,
       and a dim row that follows settles too slowly.
     - medium
     - Holds in part. IOUT does not reach VDD: the dim bench reads four dark rows that push
       100 nA into the real diode load, and IOUT stays 0.14 V or more below VDD at every corner,
       because the subtractor's output cascode leaves saturation and takes the pushed current.
       The dim row that follows reads what it read alone less the current pushed in, within
       35 nA (ff_hot, through the column's output conductance). But it settles to 0.5% of its
       final value in 99 ns at tt, 124 ns at ss_cold, 135 ns at ss_hot and 76 ns at ff_hot,
       12 to 29 ns slower than with nothing pushed (76, 95, 117 and 64 ns; the dim bench's
       sign-off run and hand copies of it with the push set to zero, 2026-12-24). Even with
       nothing pushed the slow corners miss 100 ns, because the next stage's diode is slow at a
       few hundred nA. Hand copies with the 2 uA RSTMODE sink on IOUT switched off settled in
       92 ns (tt) and 42 ns (ff_hot), so the sink does not hold IOUT and slows this row. The
       redesign (D3, D4) removed the sink and holds MP_out through the reset. The row is still
       missed at ss_cold, where the bench's untrimmed code leaves the dim row near zero (design
       notes), and stays in ``signoff/pending``.
     - ``dim`` bench, project row ``dim_after_dark``
   * - D1
     - Noise at full scale was 3973 uV at tt against 1000 uV. MT's gm falls at full scale and
       every current crossing COL and S is referred through it.
     - high
     - Reset overdrive near 0.35 V with I_rst 6 uA, degenerated sinks, RC-filtered bias lines
       with a bypass in reset, I_col 1 uA, a wider conveyor pair. The terms and their budget lines
       are in the design notes. The dark figure has its own project row.
     - ``noise`` bench at every corner (rows ``noise`` and ``noise_dark``), terms by
       ``make noise-terms``
   * - D2
     - Three dark rows a sample hide the worst of 64, and the worst row moved by 35 nA between
       sample draws.
     - high
     - The 3 sigma of the dark row over ten samples is a project row at every corner. The frame
       bench is run with ten samples at ss_hot and ff_hot by ``make frame-mismatch``.
     - ``calibrate`` bench with 10 samples (row ``dark_spread``), the recorded frame-mismatch run
   * - D3
     - Each rising RSTMODE edge put an 80 uA spike into the next stage.
     - medium
     - The gate line is split (GP_IN and GP_OUT) with break-before-make switches, MP_out holds
       its last read through the reset and rejoins 20 ns after X, and no sink hangs on IOUT.
     - ``settle`` bench, project row ``output_excursion``, with tests of its measure
   * - D4
     - A dim row after dark rows settled in 124 to 135 ns at the slow corners.
     - medium
     - As D3, which removed the RSTMODE sink that slowed the next stage.
     - ``dim`` bench, project row ``dim_after_dark``
   * - D5
     - Full scale was 4.21 uA at ss_hot, 3.85 uA with IBIAS 10% low.
     - medium
     - I_rst near 6.6 uA (the bias mirror's reference is 10% narrower).
     - ``transfer`` bench at every corner, and one recorded run at ss_hot with IBIAS 4.5 uA
       (4.15 uA on the common-gate output, ``doc/records.rst``, and ``signoff/pending``)
   * - D6
     - The trim DAC's DNL and the comparator's offset were over their 15 nA lines.
     - medium
     - The comparator's threshold is centred on the corners' systematic offset. The lines are
       judged through the spread of the dark row, and the budget is re-split in the design
       notes.
     - ``calibrate`` bench with 10 samples (rows ``dark_offset`` and ``dark_spread``)
   * - D7
     - Dark signal over a 32 us frame was mixed with the offset.
     - medium
     - A ``dark`` bench reads a row one frame after its reset at every corner and prints the
       dark signal, for the model and the datasheet.
     - ``dark`` bench
   * - V1
     - A filtered VBP jumps when the gate line joins it after a bright read.
     - high
     - VBP stays unfiltered. The frame reads bright rows followed by dark ones, and runs into
       the next frame so that a row reset after a bright read is read again.
     - ``frame`` bench (``next_frame_dark_max_na``)
   * - V2
     - An NMOS bypass cannot close on VBN at ss_cold, and calibration decides on a bias still
       charging.
     - high
     - Low-threshold transmission gates, the filters charged while the logic is in reset, rst_n
       held 3 us after the supply ramp. The design notes give the failure found on the way.
     - ``calibrate`` bench from the supply ramp at every corner, with the earliest release of
       rst_n
   * - V3
     - The worst of 63 rows over ten samples is about 4.3 sigma of the pixel spread.
     - medium
     - MR at 0.42/0.35 um to cut its charge and its spread. The spread is held by its 3 sigma.
     - project row ``dark_spread``, the recorded frame-mismatch run
   * - V4
     - A degenerated VBN cannot bias the comparator's and amplifier's tails.
     - medium
     - An undegenerated VBT line for the tails and the comparator. I_col is uncascoded.
     - ``calibrate`` at ss_cold, ``make crossings``
   * - V5
     - MC alone cannot carry I_src at the ss_cold reset level.
     - medium
     - A pfet_01v8_lvt bypass MBY from X to COL in reset.
     - ``transfer`` bench's ``reset_error_mv`` at ss_cold, ``make crossings``
   * - E1
     - The calibrate, frame, dark and trim benches held IOUT with an ideal source at VDD - 0.8 V,
       where the next stage's diode sits only at about 1.3 uA. S had 0.2 to 0.7 uS of output
       conductance there, so with the diode in place the dark row at ss_cold moved by 46 nA at
       the same trim code.
     - high
     - A common-gate NMOS (MCG) between S and IOUT takes the next stage's swing. Every bench
       that judges a row loads IOUT with the next stage's diode and reads the diode's current.
       The trim bench and the model's decks read the DAC's steps on a bright row, where every
       code leaves a positive output.
     - project rows ``output_shift`` (headroom bench) and ``clipped_dark_reads``; ``calibrate``,
       ``frame``, ``dark``, ``noise`` and ``trim`` benches
   * - E2
     - At ss, 0 C and 1.62 V, MSUB, the DAC sink, the VBN reference and MPN sat at the edge of
       saturation and MPNC was in triode.
     - high
     - Sinks of 1/2 um units with 0.15 V across their resistors and a cascode bias 0.14 V over
       VBN, MPN without a cascode (it feeds VCG), wider cascodes in the mirror and the bias
       reference, VREG 30 mV lower. The cascode of the read diode (MPINC) still misses at a
       full-scale read, where the read current is a fifth of the reset current.
     - headroom bench, project row ``headroom_margin`` (pending where missed)
   * - E3
     - S ran beside X in the drawn subtractor for about 31 um (2.70 fF).
     - high
     - MPOUTC (drain S) and MPINC (drain X) sit at opposite ends of the cascode row, with a VSS
       tap strip between S and X.
     - ``output_excursion``; the extracted S-X coupling
   * - E4
     - The subtractor's switch-column taps carried no metal.
     - high
     - Every tap is strapped to its rail.
     - Magic DRC with the latch-up rules in the subtractor's configuration
   * - E5
     - The conveyor's dummies stood on their own diffusion, so the outer fingers of the matched
       pairs saw a different diffusion length from the inner ones.
     - medium
     - One diffusion per matched row with dummy gates at its ends, strapped so that LVS drops
       them.
     - the conveyor's layout script and LVS
   * - E6
     - The subtractor mirror was ABBAABBAABBAAB with its centroids 0.26 um apart and gate
       contacts at both ends of every finger.
     - medium
     - Two rows with an exact common centroid, equal current direction and one gate contact per
       finger.
     - the subtractor's layout script; the planted matching fault is not built yet (E13)
   * - E7
     - VREG ran beside RSTMODE_B in the conveyor, and the filtered VREG beside the unfiltered
       VBN_R in the bias cell.
     - medium
     - A supply track between each bias line and any switching or unfiltered line, in both
       cells.
     - extracted couplings; ``noise`` and ``settle`` on the extracted cells
   * - E8
     - The settle bench's fixed strobe swung the gate 205 to 261 mV over the corners.
     - medium
     - The strobe runs until the gate has fallen a set drop below its held level, so the swing is
       250 +- 5 mV at every corner, and the bench prints it. The calibrate bench's full-scale row
       is sized the same way.
     - ``settle`` and ``calibrate`` benches (``fs_swing_mv``)
   * - E9
     - At the slow corners IOUT alternated by about 0.5 uA at every time point for about 48 ns
       after each rising RSTMODE, trapezoidal ringing that ``output_excursion`` read.
     - medium
     - The settle bench integrates with Gear. The other benches read at a clock edge or from
       the next row select on, after the ringing has died.
     - ``settle`` bench (row ``output_excursion``)
   * - E10
     - The loop bench replaced the pixel column by an ideal source and 200 fF, and the reset loop
       had no stability run.
     - medium
     - The loop bench runs on the pixel column with row 0's current set by its own gate, and
       takes the reset loop's return ratio from the impedances at PD and COL.
     - ``loop`` bench, project row ``reset_loop_stability``
   * - E11
     - The reset-state noise frozen onto the gate was in no figure.
     - low
     - The noise bench prints the gate's noise in reset and its root sum with the read noise.
     - ``noise`` bench (``vn_reset_uv``, ``vn_total_uv``), datasheet
   * - E12
     - An offset beyond the trim range ended at an end code with ``done`` and no other sign.
     - low
     - ``out_of_range`` rises with ``done`` when the search ends at -32 or +31 with its last
       decision pointing outward. The found code stays on ``trim``.
     - ``logic`` bench (range-end cases)
   * - E13
     - Both layout faults are connectivity slips that LVS catches.
     - low
     - A planted matching fault caught by a check, not built yet.
     - listed in ``signoff/pending``
   * - E14
     - The README and notes cited runs that cannot be repeated from the project.
     - medium
     - Every figure names a run of a committed state, and the records outside CI are in
       ``doc/records.rst``.
     - reading
   * - E15
     - The conveyor and subtractor cannot sit at the 10 um pixel pitch.
     - medium
     - The pitch-matched strip belongs to the 16-column tile.
     - the tile's layout, not built yet
   * - W1
     - At a dark read the room above S is the next stage's VSG at 10 nA, too little for MP_out
       and its cascode at any corner.
     - high
     - MCG between S and IOUT, its gate at VCG from the bias cell, one cascode Vdsat and margin
       above VBNC.
     - headroom bench at every corner and crossing
   * - W2
     - Under MCG at ss_cold full scale, S sits at 0.6 V or less, too low for the sinks with 0.3 V
       on their resistors.
     - high
     - 0.15 V across the sinks' resistors, with wider sinks. The noise row stays met.
     - headroom and ``noise`` benches
   * - W3
     - A row that pushes current turns MCG off and S runs up toward 1.1 V.
     - high
     - A clamp (MCL) on S, a PMOS biased from a replica in the bias cell, which takes a few nA
       at a positive dark read (0.1 to 4.1 nA over the CI samples). It holds S below the
       mirror's edge, but through a reset phase S still rises about 0.3 to 0.4 V above its dark
       level, and the dim row after negative dark rows is slower than before.
     - ``dim`` bench (``s_rise_mv``), project row ``dim_after_dark`` (pending)
   * - W4
     - No budget line for the shift of S between calibration and a read, nor for the tail of a
       full-scale row.
     - high
     - VCM comes from a replica of S at a dark read (MCMR). The frame prints its worst dark row
       after a full-scale row and the tail against the next frame's dark rows.
     - headroom bench (``output_shift``), ``frame`` bench (``dark_after_full_na``,
       ``tail_after_full_na``)
   * - W5
     - A pedestal at IOUT must exceed the worst negative read, and a one-case check says little.
     - medium
     - A negative level reaches the next stage as nothing, so the benches read the diode's own
       current and count a dark read with S more than 100 mV above VCM, or under 1 nA, as
       clipped, a failure of its own row. The method is the bare diode, so it agrees with it exactly. The clamp's
       current at a positive dark read is printed.
     - project rows ``clipped_dark_reads`` and ``clipped_frame_reads``, ``clamp_at_dark_na``
   * - S1
     - Held for 3 us, a full-scale row reads 0.8 to 1.3% low at 100 ns: the step at S pulls VCG
       and VBNC, and VBN recovers through its filter.
     - high
     - Larger filter caps, 1 pF on VCG, NMOS reference at four times its current.
     - ``settle`` bench (``settling``)
