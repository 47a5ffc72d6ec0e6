Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it. A second review of the plan added three cases (S1 to S3). The
sign-off runs of the first whole channel (commit 34815f9, schematic, every
corner) were then read with their waveforms, which gave cases C1 to C5.
Closing the corners added the crossing cases X1 to X4, and the plan for the
drawn TIA pair was reviewed for cases L1 to L5. The first Verilog-A model and
its bench (commit 1cf2f70) were reviewed by working cases through the model
alone in ngspice and refitting it from stored block runs, which gave cases
M1 to M11. A review of commit 70313a6 gave V1 to V3, the plan for the
three modes was reviewed for cases D1 to D5, and the channel with its modes
(commit db69dcf) was reviewed for cases N1 to N5, and runs of the channel
with every block drawn gave cases E1 and E2, and the kit's latch-up rule,
read for every part of the drawn post amplifier's N+ active, case E3. The
table keeps each case that held, with the fix adopted and the bench or row that covers it. Rows named here are those of the sign-off configurations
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
   * - C1
     - Peaking was searched only above the 100 MHz reference, so the
       offset loop's hump went unjudged: the transimpedance rose 0.5 to
       0.9 dB above its 100 MHz level between 11 and 19 MHz at every
       corner, the largest gain in the band. The loop was second order,
       because the sense filters (47 MHz) and the PMOS mirror of the
       transconductor (near 20 MHz) sat too close to its crossover.
     - medium
     - The peaking search covers the whole sweep. The sense filters are
       2 kohm with the gate capacitance alone (near 150 MHz), the mirror
       devices are l=2u, and the integrator is 7.5 pF.
     - rows peaking and peaking_cross; known-answer tests of a hump below
       the reference, with humps below and above it in both orders.
   * - C2
     - At ff_cold the ac, noise, tia_loop and post_amp_loop decks reach
       their operating point only through ngspice's transient fallback,
       after the npn13G2 thermal network receives NaN in gmin stepping.
     - medium
     - Not made to converge directly: options, node sets and a resistor on
       the stage 1 cascode bases each moved the fallback to other decks
       or corners. Every operating-point deck compares its operating point
       with the state that it settles to after a supply ramp.
     - rows op_ac, op_noise, op_tia_loop, op_dc_loop, op_vtia_loop and
       op_post_amp_loop (at most 0.1 mV), with their crossing twins.
   * - C3
     - The offset loop's margin and cut-off came only from .ac, whose
       linearized HBT self-heating reads the post amplifier gain 25% low
       below 100 MHz; a step of DC photocurrent showed the loop about twice
       as fast as .ac said.
     - medium
     - A transient bench steps the DC photocurrent by 5 uA and fits the
       decay of the output; the integrator was sized on it.
     - ``dc_loop_step`` bench, rows dc_loop_cutoff (2.5 to 10 MHz) and
       dc_loop_undershoot (at most 8.7%), and their crossing twins.
   * - C4
     - The 50 uA pulse top rose about 1.5% over its last 350 ps, and a
       tail of about 2 mV decayed over several nanoseconds after it.
     - low
     - Traced by simulation to the self-heating of the post amplifier's
       stage 2 and 3 pairs and the buffer followers (thermal time constant
       near 5 ns), not to a pole-zero doublet, and left as the device's.
     - ``pulse`` bench prints tail_pct, the output 2 ns after the pulse in
       % of its level (no row; the specification sets no limit).
   * - C5
     - A process-id file was committed at the root of the repository.
     - low
     - Removed; ``*.pid`` is ignored.
     - ``.gitignore``.
   * - X1
     - Fast and hot at the low supply (ff, 105 C, 2.375 V, every passive
       at bcs): R_IN is near its lowest, so overshoot is high, while the
       VTIA pass device and the correction pair (IN near 0.75 V at 105 C)
       work from the lowest supply.
     - medium
     - None needed on the present circuits.
     - configuration ``signoff/crossings.toml``, corner ff_hot_low_vdd:
       every ``_cross`` row.
   * - X2
     - Slow and cold at the high supply (ss, -40 C, 2.625 V, every passive
       at wcs), where Vbe is largest and the Vce rows come closest to
       their limits.
     - medium
     - None needed on the present circuits.
     - corner ss_cold_high_vdd: rows vce_max_cross, vce_highz_cross,
       bw_cross and every other ``_cross`` row.
   * - X3
     - The crossings of S2 ran only the ac and pulse benches, so noise,
       offset, the loops and start-up were never judged there.
     - medium
     - Every channel bench runs at the four crossings.
     - rows noise_cross, offset_cross, tia_pm_cross, dc_loop_pm_cross,
       dc_loop_cutoff_cross, dc_loop_undershoot_cross, vtia_pm_cross,
       post_amp_margin_cross, startup_cross, startup_function_cross,
       linearity_cross and the op rows, at every crossing.
   * - X4
     - Mismatch was sampled only at the five locked corners.
     - medium
     - The 16 fixed-seed offset samples run at the four crossings too.
     - row offset_cross.
   * - L1
     - Extraction renames the parallel Q1 and Q2 halves, so the pulse
       bench's list of low-impedance bases by instance name no longer
       matched and the Vce rows would stop at every corner.
     - high
     - The TIA pair's npn13G2 are classified by base net (IN, DIN, TOUT,
       TREF).
     - a test on a listing with the extracted names; rows vce_max and
       vce_highz on the extracted pair at every corner.
   * - L2
     - Estimated wire loads read as ideal elements to LVS, and a
       configuration without them and without a layout would judge an
       unwired core.
     - medium
     - The pair's loads were removed in the same change that gave it its
       layout key in both channel configurations.
     - lvs of ``signoff/tia_pair.toml``; every channel row on the
       extracted pair.
   * - L3
     - A mismatch run of the pulse deck starts from an operating point
       that survives only by source stepping at the cold corners.
     - medium
     - No mismatch row on the pulse deck; the offset deck, which starts
       from a supply ramp, carries the samples at the crossings as well.
     - rows offset and offset_cross.
   * - L4
     - Once the pair is simulated from its layout, a fault patched into
       its schematic moves no simulation.
     - medium
     - The layout fault patches the layout script; the circuit fault that
       must move a figure of the model goes into a block simulated from
       its schematic.
     - fault q1_half_on_dummy_input (lvs of ``signoff/tia_pair.toml``);
       fault post_amp_degeneration_width in the post amplifier (row
       model_zt_tt, the typical corner of model_zt).
   * - L5
     - The plan's end state allowed fewer open rows than its own sections
       left open.
     - low
     - Rows left unmet, with their figures, and the listed test miss may
       stay open.
     - ``signoff/pending``.
   * - M1
     - The core fit starts at 100 MHz, on the core's gain hump, and misses
       its 0.2 dB bound at ff_cold (0.219 dB), so every model row is
       unmeasured there.
     - high
     - The core is fitted from 1 MHz with two gain steps below 1 GHz
       (four poles, three zeros).
     - rows model_bw, model_zt, model_fl, model_pulse50 to model_pulse500
       and op_model at every corner.
   * - M2
     - The model corrects a symmetric 100 uA at IN alone and holds IN
       still, where the transistors steer half of the correction to the
       dummy input and hold the output to about 130 uA of DC
       photocurrent (ss_cold: 0.37 mV against 78 mV at 120 uA).
     - medium
     - Half of the correction at IN and half through the dummy's
       transimpedance; the range from the steered pair's share of its
       tail at 0 and 50 uA of DC photocurrent.
     - ``model`` bench (range_ua at every corner); ``make dc-range``.
   * - M3
     - The integrator node has only a leak, so after a 50 us overload the
       model takes 39 us to recover against 0.36 us on the transistors,
       whose integrator stops at the supply.
     - medium
     - The integrator state stops just past the end of the correction
       range.
     - ``make overload`` (1 mA released after 50 us on the model and 5 us
       on the transistors: back within 10 mV in 269 ns against 371 ns,
       commit 98c25a1).
   * - M4
     - The core has no limit, so at 1 mA the model's core output swings
       515 mV against 300 mV and its output stays beyond 10 mV for 2.5 ns
       after the pulse.
     - medium
     - A core output limit fitted to the pulse levels of the block run,
       and an input junction that takes the rest of the photocurrent,
       sized from the rise of IN at 1 mA.
     - ``make linearity`` (model against transistors at 1 uA, 50 uA and
       1 mA: levels within 2.1%, commit 98c25a1).
   * - M5
     - With the integrator rate four times too high, every model row still
       passes, and two of the pulse rows compare levels the limit was
       fitted to.
     - medium
     - The model's low cut-off in the photodiode fixture is compared with
       the transistors', and pulses of 100 and 300 uA that no fit uses are
       compared too.
     - rows model_fl, model_pulse100 and model_pulse300.
   * - M6
     - The white input noise matches the 6 GHz integral by construction,
       but its shape does not (23% high integrated to 1 GHz).
     - low
     - None in the model; the datasheet says that only the integral is
       modelled.
     - the datasheet's model section.
   * - M7
     - The model gives full gain with VDD at zero.
     - low
     - None; the model and the datasheet say that it is not for start-up
       or supply records.
     - the datasheet's model section.
   * - M8
     - The supply current counted the fixture's 100 uA reference twice.
     - low
     - The channel's supply current less the reference source, and the
       IREF pin current from the operating point.
     - a test of the parameter mapping on synthetic block data.
   * - M9
     - The model carried the 100 MHz core gain down to DC, so its pulse
       tail had the wrong sign.
     - low
     - Fixed with M1, which fits the core's gain at DC.
     - ``make linearity`` (settling after the pulse).
   * - M10
     - The block deck does not depend on the wire, yet runs at both wire
       lengths of every corner, about 12 CPU-minutes of a CI run.
     - low
     - None: benches share no results. The cost is recorded with the CI
       time.
     - the CI time of the sign-off runs.
   * - M11
     - No test covers the fits that the bench runs or its mapping to model
       parameters.
     - low
     - The fitting moved into a module with tests on synthetic block data
       (two gain steps, pole pairs, both limits, the junction, the range).
     - ``tests/test_channel.py``.
   * - V1
     - On a host without AVX-512 the model's pole fit lands in another
       minimum, so two fit tests fail (f_s2z and f_s2p 6% off, 0.83 dB of
       error), and the model bench could move the same way.
     - high
     - Starts from a vector fit of the data in place of guessed starts with
       an early exit; every Python package pinned by ``make setup``.
     - a test that perturbs known responses by parts in 1e9 and gets the same
       fit within the known-answer tolerances; ``requirements.txt`` and
       ``constraints.txt``.
   * - V2
     - The model settles to 2% of the peak 13.9 ns after a 1 mA pulse,
       against 0.28 ns on the transistors, because its slow core states are
       charged by the rise of IN in the overload.
     - medium
     - The gain steps act on the limited core output, up to the swing that
       limits the output; an overdrive is stored for a fixed 60 ps.
     - row model_settle_1ma (within a factor of 2 of the transistors, at
       every corner and both wire lengths).
   * - V3
     - The drawn pair's configuration runs tia_loop, whose operating point
       may come from ngspice's transient fallback, with no operating-point
       row.
     - low
     - The row op_tia_loop in ``signoff/tia_pair.toml``.
     - row op_tia_loop of the drawn pair.
   * - D1
     - In standby the post amplifier followers' resistor sinks, not biased
       from VBN, draw about 5 mA (12.5 mW at tt in the first standby run).
     - high
     - HV NMOS foot switches at the VSS end of the sinks, mirror copies and
       the loop's divider off in standby, and the standby budget of every
       path from VDD.
     - row standby_power at every corner; the standby budget in the
       datasheet.
   * - D2
     - In standby the stage 1 cascodes keep their bases on VDD while the TIA
       outputs fall with VTIA, so the input devices exceed both Vce limits
       (2.11 V at tt in the first standby run).
     - high
     - The cascode line drops to 0.62 VDD in standby, and stays there with
       the stage 1 tail off until the bias is back at wake-up.
     - rows standby_vce_max and standby_vce_highz over 10 us of standby and
       both transitions, with bases counted as driven only while their
       drivers carry current.
   * - D3
     - With only the integrator path opened, the transconductor output
       integrates a 1 mA return and hands the charge to the integrator when
       HOLD falls, an output step of 4.7 to 6.8 mV.
     - high
     - During HOLD the transconductor output is steered into a node held at
       the integrator voltage by a unity-gain follower, with two
       transmission gates in antiphase.
     - rows hold_shift, hold_release and hold_recovery; fault
       hold_switch_phase (row hold_shift).
   * - D4
     - A gain step in stage 3 overdrives stage 2 at 200 uA and expands the
       level by about 1 dB.
     - medium
     - The step is taken in stage 2 by a second degenerated pair on the
       same loads, with the tail steered at the sink gates.
     - rows lowgain_step, lowgain_linearity, lowgain_overshoot,
       lowgain_bw and lowgain_peaking; the ``post_amp_block`` design bench
       to the 200 uA level at ff_cold; row model_pulse200_lowgain.
   * - D5
     - A LOWGAIN change moves the output offset, and HOLD would freeze the
       moved offset.
     - medium
     - LOWGAIN changes only while HOLD is low, at least 1 us before a
       listening window; the datasheet says so.
     - rows lowgain_offset_on and lowgain_offset_off (16 samples at every
       corner).
   * - N1
     - CI took 216 CPU-minutes with one block drawn. Every drawn block makes
       each run heavier, and on a 2-core machine the work would come near
       the 120 minutes that a CI run may take. The pulse and standby decks
       wrote every node, 135 and 190 MB a run.
     - high
     - Decks save only the nodes of their figures (a list generated from the
       cells); drawn blocks are simulated with the fingers of each MOS
       merged; the pulse and start-up runs are shorter and the
       transient-only decks use KLU, each kept only where every figure
       moved by under a tenth of its margin at two corners; a table of CPU
       time by bench in the design notes.
     - ``tests/test_stress_nodes.py`` and ``tests/test_pex_netlist.py``;
       the time of ``.ci/run`` on a clean clone (design notes, "CI time
       with every block drawn").
   * - N2
     - A 200 uA pulse in low gain gives up to 1.93 V of Vce and no row
       holds it, nor the operating point of the low-gain ac runs.
     - medium
     - Rows lowgain_vce_max, lowgain_vce_highz and op_ac_lowgain.
     - those rows at every corner and wire length.
   * - N3
     - Recovery in hold misses at three corners; the self-heating of the
       post amplifier's switching pairs and the drag of VCAS and VTIA by an
       overloaded core leave a tail of 3 to 4 mV.
     - medium
     - Attempt 4, cascodes on stages 2 and 3, met the row but cost the
       model's settling and fit rows, so it was taken out; the row stays
       open with four recorded attempts.
     - row hold_recovery (listed); ``doc/attempts/hold_recovery_4.rst``.
   * - N4
     - The low-gain overshoot is 12.8% at ff_cold with 0.88 nH, because the
       TIA's gain rises with its signal current.
     - medium
     - Attempt 4, a follower sink switched in with LOWGAIN, met the row but
       cost the offset after a LOWGAIN change and the model's low-gain
       bandwidth, so it was taken out; the row stays open with four
       recorded attempts.
     - row lowgain_overshoot (listed);
       ``doc/attempts/lowgain_overshoot_4.rst``.
   * - N5
     - The records and the datasheet's large-signal paragraph describe the
       model of commit 23d43ab.
     - low
     - Not done here: the records are still to be rerun on the model fitted
       to the drawn blocks.
     - listed in ``signoff/pending`` (row records_model).
   * - E1
     - The low-gain pair's bases are driven from 1.03 to 1.06 kohm at the
       slow corners, but were listed as low-impedance: 1.93 V.
     - high
     - 610 ohm base resistors, 6 fF across the bases.
     - rows lowgain_base_drive and lowgain_base_drive_cross.
   * - E2
     - Fast supply edges, VDD without IREF or power-up in standby break Vce
       limits in post amplifier stage 1; in low gain with mismatch the offset
       range ends within 75 uA.
     - medium
     - Operating conditions and Not met in the datasheet.
     - no row.
   * - E3
     - Parts of the post amplifier's stage 3 tail, a 95.5 um row of N+
       active, lay more than 20 um from a substrate tie (LU.b).
     - medium
     - A ptap strip the length of the row, 2.1 um above it.
     - no check: the kit's deck that the drc check runs flags LU.b only on
       an N+ shape that no tie reaches at all.
