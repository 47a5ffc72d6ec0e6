Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it. A second review of the plan added three cases (S1 to S3). The
table keeps each case that held, with the fix adopted and the bench or row
that covers it. Rows named here are those of the sign-off configurations
in ``signoff/``; "design bench" means a make target with no row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A core gain near 9 is out of reach with the kit's emitter resistance
       and high injection, so R_IN lands at 93 to 119 ohm and the bandwidth
       near 5 GHz, or the gain falls below 66 dBohm when R_F is cut.
     - high
     - Q1 split into two Nx=3 halves at 0.28 mA per emitter, A near 7,
       R_F near 550 ohm; VTIA servoed on a scaled core replica that carries
       the correction pedestal; more gain in the post amplifier.
     - ``tia_block`` design bench (A, R_IN, C_IN, core poles, with 0 and
       50 uA of DC photocurrent); rows zt and bw.
   * - R2
     - R_IN follows the absolute rppd sheet, so a Butterworth centre
       overshoots more than 10% at the fast corners with 0.88 nH.
     - high
     - R_IN centred near 70 ohm at typical; about 7 GHz accepted at
       ss_hot with 0.72 nH.
     - rows overshoot (ff_cold, ff_hot, 0.88 nH) and bw (ss_hot, 0.72 nH).
   * - R3
     - The TIA loop crosses unity three times with the bond wire; the
       margin that matters is the last crossing near 35 GHz, and a script
       that reads the first crossing reports 80 to 89 degrees.
     - high
     - The margin is the smallest over every downward crossing from 1 to
       200 GHz, for the main and the dummy loop; core poles placed near
       50 GHz and above 120 GHz.
     - ``tia_loop`` bench, row tia_pm; known-answer tests of the margin
       code, with three crossings given in both orders.
   * - R4
     - Bare post amplifier pairs compress the 50 uA pulse to 53 to 66 mV.
     - high
     - Every post amplifier pair degenerated with rppd, gain set by
       R_L/R_E, last stage with I_tail R_L of at least 0.45 V.
     - ``pulse`` bench at 5 uA and 50 uA (gain_ratio_db), rows
       function_tt and function; ``post_amp_block`` design bench sweeping
       the input to +-150 mV.
   * - R5
     - An npn correction pair draws more base current than the integrator
       can supply, leaving tens of mV of offset.
     - high
     - Source-degenerated HV NMOS correction devices driven at the gate.
     - ``offset`` bench (integrator node and transconductor input
       printed), row offset.
   * - R6
     - The correction range is too small for the kit's HBT mismatch and
       50 uA of DC photocurrent.
     - medium
     - Matched devices split into separate instances; a fixed sink on IN
       and a steered pair sized for 3 sigma of mismatch plus 50 uA.
     - row offset (16 samples, all corners), with each sample's share of
       the correction range printed by the ``offset`` bench.
   * - R7
     - Sinks under follower-driven pairs have under 0.4 V at ss_cold.
     - medium
     - HV NMOS or resistor sinks sized at ss_cold.
     - ``pulse`` bench prints the lowest sink drain voltage
       (sink_vds_min_v); rows zt and bw at ss_cold.
   * - R8
     - Gain is lowest at ss_cold, not at the fast corners.
     - medium
     - R_E of at least 5 re in every degenerated pair; gain margin read at
       ss_cold.
     - row zt at ss_cold for every wire length.
   * - R9
     - The offset loop adds its own peaking near 25 MHz.
     - low
     - Sensing filters a decade above the loop crossover.
     - row peaking, whose post script reports the peak frequency.
   * - S1
     - A start-up path too weak at ss_cold leaves the channel dead, yet the
       settling time and power rows pass because the dead state is steady.
     - high
     - The ``startup`` bench applies the 50 uA pulse after the ramp in the
       same run, and the project row startup_function holds its level to
       the 99.8 mV of the function row.
     - row startup_function, every corner.
   * - S2
     - Slow HBTs with low-sheet resistors (hbt wcs, res bcs, -40 C,
       2.375 V) lose 1.7 dB of R_F and land near 64.8 dBohm, a crossing
       that no locked corner takes.
     - high
     - Post amplifier and buffer sized near 16 dB at typical, 1.5 dB above
       the plan, with gain set by resistor ratios.
     - configuration ``signoff/crossings.toml``: rows zt_cross,
       function_cross, bw_cross, peaking_cross and overshoot_cross at this
       crossing and at fast HBTs with high-sheet resistors, 105 C and
       2.375 V.
   * - S3
     - The VTIA regulator and the active-feedback stages are loops with no
       margin figure; their ringing cancels in OUTP - OUTN.
     - medium
     - Loop-gain benches for the regulator with its replica and real load,
       and for each active-feedback stage.
     - ``vtia_loop`` bench with the project row vtia_pm, and
       ``post_amp_loop`` (each stage opened at its feedback-pair base
       resistors, in differential mode) with the row post_amp_margin, at
       every corner. The stage loops stay below unity gain, so that row
       holds the least distance of T from -1.
