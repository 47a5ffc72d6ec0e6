Design notes
============

Each entry is a failure met while designing the channel, with its cause and
the fix that was kept. Figures are from ngspice runs at the typical corner
unless a corner is named.

TIA core
--------

TIA loop margin of 40 degrees at the last unity crossing
   The first core had a 1 mA HV NMOS sink (w=100u, l=1u) under the
   follower Q2, Q2 as two Nx=2 devices and a Nx=4 cascode. With an ideal
   post amplifier the main loop crossed unity at 4.7 GHz (86 degrees), rose
   again above unity from 17 GHz and fell through it at 26.6 GHz with only
   40 degrees (``tia_loop`` deck, 0.8 nH). The sink's drain capacitance sat
   on the follower output and the follower and cascode junctions on TOUT,
   so the core poles were near 37 GHz. The sink became an 850 ohm rppd
   resistor, Q2 two Nx=1 devices and the cascode Nx=3. The core pole moved
   to 46 GHz and the last crossing to 57 degrees; the dummy loop went from
   59 to 74 degrees.

Overshoot of 10.1% at ff_cold with 0.88 nH
   With 20 ohm rppd base resistors added to the post amplifier's feedback
   pairs (the break points of its loop bench), the ``pulse`` deck gave
   10.1% at ff_cold with 0.88 nH, against 8.9% without them. The TIA output
   alone overshot 11.7% there: R_IN falls to 53 ohm at ff_cold, where R_F
   is 18% below typical and A 10% above. The break resistors became 6 ohm
   rsil, and Rc went from 165 to 145 ohm in both cores and in the replica.
   The regulator's reference drop was kept, so Q1 now runs at 0.32 mA per
   emitter (0.28 before) and A stays near 7.4. The TIA output overshoots
   9.8% and the channel 7.4%; the price is bandwidth at ss_hot with
   0.72 nH, 6.57 GHz against 6.90 GHz.

Post amplifier
--------------

50 uA pulse expanded by 1.8 dB
   In the channel, the 50 uA pulse came out at 216.7 mV while the 5 uA pulse
   gave 17.6 mV, a gain 1.8 dB above the small-signal one (``pulse`` deck,
   typical corner). The active-feedback pairs ran at 0.10 to 0.30 mA, so a
   50 mV stage output steered most of their tail current: the feedback
   weakened and the gain rose, the expansion that design review finding R4
   warned of. Each feedback tail current and its degeneration were tripled,
   which keeps the feedback transconductance and triples its linear range.
   The ratio is now 0.22 dB and the bandwidth moved from 10.9 to 10.3 GHz.

Post amplifier redesign
   The first channel used an early candidate of the post amplifier with its
   feedback tails tripled (entry above). The design that replaced it was
   reached through these failures, each on the ``post_amp_block`` deck:

   - Two Nx=1 input devices per side showed 10 to 12 fF at the input from
     the Miller effect on Cbc. Cascodes on VDD and 150 ohm of degeneration
     bring it to 7.6 fF at typical (9.0 fF at ss_hot).
   - Stages coupled at the collectors reached only 10 to 12 GHz, because
     each load carried the next pair's Miller capacitance. Emitter followers
     now couple the stages.
   - Follower-driven tails sit two Vbe below the load, 0.17 to 0.30 V at
     ss_cold. The stage 1 and 2 drops are held near 0.25 V, stage 2 runs
     Nx=7 at low density, and stage 3's feedback pair is driven through
     base resistors instead of a follower.
   - HV NMOS sinks on the follower outputs cost 1 to 1.8 dB at 20 GHz from
     their drain capacitance. The follower sinks are rppd.
   - With fixed bias the gain spread 3.4 to 4.4 dB over the corners, as
     1/gm follows temperature. Part of each load is rsil, whose resistance
     rises with temperature; the spread is now 15.6 to 16.4 dB.
   - Steps of 10 and 50 mV hid a 1.2 to 1.7 dB expansion at 25 mV. Feedback
     pairs 2 and 3 got 1.5 times the current and degeneration.
   - Feedback-pair sinks at the emitters cut the bandwidth from 22 to
     17 GHz. The pairs are degenerated into a common tail.
   - The buffer compresses 0.6 to 0.9 dB at 315 mV out, because its
     followers nearly cut off with 3.4 mA sinks. This stays open; the
     channel's 5 uA against 50 uA row (linearity) holds at 0.17 dB.

   In the channel the bandwidth at ss_hot with 0.72 nH moved from 6.57 to
   7.96 GHz. The price is overshoot at ff_cold with 0.88 nH, 8.9% against
   7.4%, and 5 mW of power.

AC below 100 MHz disagrees with .dc and .tran
   On the post amplifier block, .ac read 13.6 dB at 1 kHz where .dc and a
   transient step both gave 17.4 dB. The kit's npn13G2 self-heating network
   is linearized by .ac, and below about 100 MHz that reading disagrees
   with the large-signal runs. The block bench now sweeps .ac from 100 MHz
   and takes step gains from transients. The channel's low cutoff and the
   offset loop's margin come from .ac near 5 MHz and carry the same doubt;
   the pending list holds a transient check of them.

Active-feedback loops have no unity crossing
   The first loop-gain run of the three stages (``post_amp_loop`` deck,
   typical corner) stopped in the post script, because no loop gain reaches
   unity: the largest are -8.5, -3.3 and -12.4 dB. A phase margin is then
   undefined, and the stages cannot oscillate whatever the phase. The bench
   now reports the modulus margin, the least distance of T from -1
   (0.95 at typical), and its row asks for 0.76, the distance of a unity
   crossing with 45 degrees of margin.

Pulse response
--------------

Pulse top rises and a tail of 2 mV follows
   On the ``pulse`` deck (typical corner, 0.8 nH, schematic) the 50 uA
   pulse top rose from 176.9 to 179.2 mV between 1.15 and 1.5 ns. After the
   falling edge 2.0 mV (1.1% of the level) remained at 0.5 ns and 1.2 mV
   at 2 ns, decaying over several nanoseconds. The same shape was seen at
   every corner. We located it by rerunning that deck with the npn13G2
   self-heating switched off (``selft=0`` on the instances) in one block at
   a time:

   .. list-table::
      :header-rows: 1

      * - Self-heating off in
        - Output 0.5 ns after the pulse (mV)
      * - none
        - 2.03
      * - every block
        - 0.23
      * - post_amp, stage 1
        - 1.97
      * - post_amp, stage 2
        - 1.48
      * - post_amp, stage 3 pair (xq3p, xq3n)
        - 1.32
      * - out_buffer
        - 1.56
      * - tia_pair
        - 1.99
      * - bias
        - 2.04

   With self-heating off everywhere, the top is flat within 0.11 mV from
   1.3 ns on, and 2 ns after the pulse the output is 0.17 mV below its
   baseline instead of 1.2 mV above it. The npn13G2 thermal network has a
   time constant near 5 ns (rth times cth of the model card, 4.9 ns at
   Nx=1 and 5.3 ns at Nx=6), which matches the decay. The devices with the largest signal power are
   the stage 2 and 3 pairs and the buffer followers, whose power changes
   with the signal current at 1.2 V or more of Vce. Their Vbe then drifts
   with temperature, so the gain rises by about 1% over the thermal time
   constant. Probes of the same deck run to 12 ns (with and without
   self-heating) show no slow part before stage 2: the TIA difference
   tout - tref stays within 0.03 mV of its baseline up to 2 ns after the
   pulse, VBN moves by 0.07 mV, and VTIA dips 2 mV in common mode, which
   cancels between the cores. Neither the emitter
   capacitor xce2, nor the rsil and rppd load split, nor the follower
   coupling leaves a doublet that shows at the stage 2 output (0.03 mV
   0.5 ns after the pulse without self-heating).

   The tail is the self-heating of the kit's device and was left as it is.
   A stage whose Vce equals the drop across its load and emitter resistor
   would cancel the power change to first order. Such a change of stages 2
   and 3 and the buffer has not been tried.

   Two smaller parts remain without self-heating. The offset loop, a high
   pass near 5 MHz, pulls the output below its baseline after every pulse
   (-0.65 mV 3.5 ns and -2.1 mV 10.5 ns after the falling edge). A fast
   part of 0.46 mV 0.2 ns after the edge falls to 0.12 mV at 1 ns. Its
   source was not traced; the post amplifier output carries only 0.09 mV
   of it, so it enters at the buffer or its loads.

   The deck now prints tail_pct, the mean of the differential output over
   200 ps centred 2 ns after the 50 uA pulse ends, in % of the 50 uA level.
   The 5 uA pulse moved from 3.0 to 4.0 ns so that it stays clear of that
   window. tail_pct is a printed figure without a row, because the
   specification sets no limit on the tail. It reads 0.68% at typical,
   0.58% at ss_hot, 0.71% at ss_cold, 0.79% at ff_cold and 0.71% at ff_hot,
   the same within 0.001% for 0.72, 0.8 and 0.88 nH (``pulse`` deck,
   schematic, commit a319aa8, before the offset loop rework). The circuit
   is unchanged, so these are the figures before and after. Moving the
   5 uA pulse changed the linearity figure by 0.003 dB at typical, and
   every row of the deck is still met. With the reworked offset loop and
   the extracted TIA pair, tail_pct reads 0.55% at typical and from 0.55%
   (ff_cold) to 0.68% (ff_hot) over the corners (sign-off run of commit
   768d735).

Offset loop operating point
---------------------------

Operating point fails for six of sixteen mismatch samples
   The offset deck began from an operating point. With the real post
   amplifier, six samples at the typical corner stopped in gmin stepping,
   with the HBT self-heating network receiving NaN, and the transient
   fallback failed as well. The deck now starts from a supply ramp, where
   the zero operating point is trivial, and reads the offset over the last
   10% of the run. With a 1 us ramp one sample in 80 still stopped with
   "timestep too small" in the replica follower (``xq2r``) while VDD passed
   1.7 to 1.9 V. The ramp is now 2 us, the run 4 us and the largest time
   step 1 ns; every sample at every corner runs, the worst at 1.84 mV. The
   start-up of a mismatch sample is still a stiff event for ngspice, so a
   later change of the bias can bring this back.

Operating point at ss_cold reached only by the transient fallback
   The ac, noise and pulse decks at ss_cold found their operating point only
   through ngspice's transient fallback, after gmin and source stepping
   failed with the HBT self-heating network receiving NaN. The option
   ``rshunt=1e12`` (1 pA/V from every node to ground) lets dynamic gmin
   stepping converge there. Opening the loop-bench break resistors by a
   1 m length upset the operating point of the ``dc_loop`` deck at ss_cold
   in the same way; they are now opened by their multiplier (m=1e-6).

Operating point at ff_cold reached only by the transient fallback
   At ff_cold the ac, noise, tia_loop and post_amp_loop decks found their
   operating point only through ngspice's transient fallback, after gmin
   and source stepping failed. Every cold run first prints "The temperature
   limiting function received NaN" from the npn13G2 thermal network, at
   tt as well, and the question is whether a stepping method still
   converges after it. With the self-heating of every npn13G2 switched off
   (``selft=0``), the ac deck at ff_cold converges by dynamic gmin stepping
   and prints no NaN. With the self-heating off in the post amplifier alone
   it also converges, and within the post amplifier the stage 1 cascodes
   (xq1cp, xq1cn, bases on VDD) are enough.

   We tried these options on the ac, noise, tia_loop and post_amp_loop
   decks at ff_cold, on top of ``method=gear reltol=1e-4 rshunt=1e12``:
   ``itl1=1000``, ``noopiter``, ``gmin=1e-10``, ``gminsteps=100``,
   ``gminfactor=2`` and ``gminfactor=3``, and a ``.nodeset`` of the bias,
   TIA, post amplifier and output nodes. Each reached some decks by source
   stepping and left others on the fallback. A 100 ohm rppd from VDD to the
   bases of the stage 1 cascodes made every operating-point deck
   (ac, noise, pulse, tia_loop, dc_loop, vtia_loop, post_amp_loop) converge
   by dynamic gmin stepping at ff_cold and ss_cold_high_vdd. It moved the
   fallback to other corners, though: one of the four operating points of
   tia_loop and one of the two of vtia_loop at ss_cold, and one of the six
   of post_amp_loop at hbt_slow_res_low_cold, all of which converged by
   dynamic gmin stepping without it. It was not kept.

   Every operating-point deck was run at the four cold corners on the
   circuit as it stands (schematic, ``signoff sim``). The fallback is used
   by ac, noise, tia_loop (three of four points) and post_amp_loop (one of
   six) at ff_cold, and by vtia_loop (one of two) at hbt_slow_res_low_cold.
   Every other run converges by gmin or source stepping: pulse, dc_loop
   and vtia_loop at ff_cold, all seven decks at ss_cold and
   ss_cold_high_vdd, and the rest at hbt_slow_res_low_cold.

   The fallback's result is the settled state in every case that we
   compared. At ff_cold the transient fallback and source stepping of the
   same ac deck give vint of 1.3360903 and 1.3360905 V and an output
   difference of -113.74 uV against -113.76 uV. With the cascode resistor
   in place, at ss_cold (tia_loop and vtia_loop) and at
   hbt_slow_res_low_cold (post_amp_loop), the fallback and the directly
   converged points of the same deck and circuit agree within 0.4 uV on
   vint and 0.03 uV on OUTP - OUTN. The fallback runs 10 us, a few hundred
   times the offset loop's and the thermal network's time constants.

   Every operating-point deck (ac, noise, tia_loop, dc_loop, vtia_loop and
   post_amp_loop) now includes ``benches/op_check.sp``. After its own
   analyses it repeats the operating point, then ramps VDD from zero over
   2 us on the same netlist, and prints op_error_mv, the larger of the
   output and integrator differences between the two. The project rows
   op_ac to op_post_amp_loop, and their crossing twins, hold it below
   0.1 mV at every corner. The ramp is applied by ``alter`` on the vdd
   source inside that check. A first version gave vdd a PWL ramp in the
   deck itself, and the tia_loop deck at ff_cold then read op_error_mv of
   1127 mV: the transient fallback evaluates the sources at time zero, so
   it solved the channel at zero supply (IREF 1.6 uV, VTIA 47 mV). At
   ff_cold and ss_cold with 0.72 nH the six decks now agree within 0.6 uV
   (``signoff sim``, extracted TIA pair, commit a5daf36).

Bias and VTIA regulator
-----------------------

Regulator probe read the wrong loop
   A probe at the error amplifier input read a loop gain of 0.14 at 180
   degrees. The regulator senses VTIA through two paths (the reference drop
   ``vset`` and the replica collector ``r_out``), and that break opened only
   one. The break moved to the pass gate, between ``eaout`` and ``pgate``
   (resistor ``xrbreak``), where every path passes.

Pass device dropout of 0.24 V at ss_hot
   With w=800u the pass device needed 0.24 V at 6.4 mA, because the error
   amplifier cannot pull the gate below about 0.9 V. It is now w=1000u
   (0.195 V at 6.6 mA at ss_hot).

VBN 15 mV high at the fast corners
   Channel-length modulation in l=1u mirrors moved VBN away from its
   definition. The IREF mirrors are l=2u.

PTAT core device near 1.8 V with a high-impedance base
   At 2.625 V the 1:8 core's large device would sit near 1.8 V Vce with its
   base driven from above 1 kohm. HV NMOS cascodes now hold both core
   devices near Vce = Vbe.

Channel stays off without its start-up paths
   With both start-up paths removed, VTIA stays between 0.03 and 0.34 V after
   the supply ramp. The PTAT start-up injects 10 uA from the IREF mirror
   until the core runs, and a pull-down on the pass gate acts while VTIA is
   below an NMOS threshold. Either alone starts the channel; both are kept.

VCAS left Q1 at Vce = Vbe - 0.13 V
   Two diodes at 56 uA per emitter sit lower than Q1 plus the cascode at
   their densities. A 560 ohm rppd under the diode stack adds back 31 mV.

Offset loop
-----------

Loop crossover at 14 kHz
   A transconductor of about 0.5 uS (a 40 nA tail) gave a 14 kHz crossover
   with 5 pF. The loop needs about 0.2 mS, so the tail is 30 uA and the pair
   runs in moderate inversion.

Systematic offset up to 1.1 mV
   The input-pair drains sat 0.2 to 0.3 V apart. NMOS cascodes now hold them
   equal; with a bias of their own (``vcasc``), because sharing ``vrefc``
   left the pair in triode and the crossover at 3.3 MHz.

Correction range short at the hot corners
   At 105 C IN sits at 0.75 V, and the steered pair, its degeneration and
   the tail did not fit below it: -41 mV remained at -60 uA of imbalance. The
   pair was widened, the degeneration set to 500 ohm and ``vrefc`` taken from
   a replica stack. Cutting the pair to w=14u (to keep IN below 10 fF of
   added capacitance) reopened a -12 mV miss at ss_hot, which a larger
   reference tail resistor closed.

Offset spread of 1.4 mV sigma
   With 100 um2 input devices, 16 mismatch samples gave 1.4 mV sigma and
   3.6 mV worst. The input devices are 200 um2 (1.0 mV sigma). A larger
   PMOS load as well cut the loop margin to 62 degrees at ff_cold, so the
   load stayed at 100 um2.

Replica pedestal off by 16%
   A w=1u replica pedestal sink tracked the correction pedestal only within
   16% over the corners (narrow-width effect). It is w=2.2u, l=2u (5%).

Low-frequency hump of 0.9 dB near 18 MHz
   Once the peaking search covered the whole sweep, the ``ac`` deck showed
   the transimpedance 0.9 dB above its 100 MHz level near 18.6 MHz at
   ff_cold, the largest gain in the band. The loop was not first-order. The
   5 kohm sense filters with 0.15 pF and the 0.49 pF input gates sat at
   47 MHz, and the 102 um2 PMOS mirror (98 uS into 0.6 pF) put a pole near
   20 MHz, so the loop gain had 28 degrees of extra phase at 10 MHz and
   1/(1 + T) peaked at 1.9 dB (``dc_loop`` deck, ff_cold). The .ac gain of
   the post amplifier, 1 dB lower at 20 MHz than at 100 MHz, hid half of it.
   The fix has three parts:

   - The filters are 2 kohm with the gate capacitance alone (near 150 MHz).
   - The mirror devices are w=6u, l=2u. In strong inversion their share of
     the offset goes with 1/L at any width, and the pole rises above 60 MHz.
   - The integrator is 7.5 pF instead of 5 pF, which puts the step cut-off
     at tt near 5 MHz (next entry) and lowers the loop gain where the
     remaining phase lag lies.

   The loop gain area below crossover must be paid back above it, so a
   flatter hump is a wider one. Part of it now reaches 100 MHz, which lifts
   the reference by 0.13 to 0.31 dB over the 1 GHz level and makes zt read
   higher and bw lower by that much. We judged the design on the largest
   level below 1 GHz against the 1 GHz level, which is at most 0.46 dB at
   every corner and crossing (``ac`` deck, 0.72 nH, schematic, commit
   a882bcd).

Offset loop faster in transient than in .ac
   The ``dc_loop_step`` deck steps the DC photocurrent by 5 uA and fits the
   decay of the output. On the first loop it gave 9.3 MHz at tt and
   13.5 MHz with 6.2% undershoot at ff_cold, where .ac gave a low cut-off
   of 4.5 and 6.0 MHz. The post amplifier's .dc gain is 25% above its .ac
   gain at tt, and the loop gain follows it. The rows on the step deck
   therefore hold the loop, and the .ac figures are shown for comparison.
   A two-pole loop with 60 degrees of margin undershoots 8.8%, so the
   undershoot row holds 8.7%.

   With the loop as it now stands (schematic, commit a882bcd, 0.8 nH for
   the step and loop decks, worst wire for the ``ac`` deck):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Step cut-off (MHz)
        - Undershoot (%)
        - .ac fl_mhz
        - dc_loop_pm (deg)
        - ugf_mhz
      * - tt
        - 4.74
        - 0.00
        - 3.95
        - 84.7
        - 3.36
      * - ss_hot
        - 2.84
        - 0.00
        - 2.44
        - 86.0
        - 2.18
      * - ss_cold
        - 4.89
        - 0.01
        - 4.03
        - 84.4
        - 3.45
      * - ff_cold
        - 7.07
        - 0.04
        - 5.75
        - 83.6
        - 4.59
      * - ff_hot
        - 3.45
        - 0.00
        - 2.90
        - 85.8
        - 2.48
      * - hbt_fast_res_high_hot
        - 5.10
        - 0.02
        - 4.07
        - 83.2
        - 3.68
      * - ss_cold_high_vdd
        - 5.77
        - 0.03
        - 4.73
        - 83.9
        - 3.98

   The step cut-off is 1.2 times the .ac fl_mhz and 1.4 to 1.5 times
   ugf_mhz at every corner. The two other crossings sit near 3.4 MHz.

   The wider filters let the pair see more of a 50 uA pulse, so the loop
   shifts the baseline sooner after it. The ``pulse`` deck's gain_ratio_db
   at ff_cold moved from 0.17 to 0.38 dB (limit 0.5), while overshoot went
   from 8.9% to 8.8% with 0.88 nH.

Layout
------

The TIA pair is one cell of four rows (2610 um2), drawn by a klayout.db
script with the kit's PCells and wired on Metal3 columns and Metal4 tracks.
From the bottom, the Q1 halves alternate main and dummy, so IN and DIN are
equally long (22.8 um on Metal4), then come the two cascodes, the followers
in common centroid with the main pair inside, and the six rppd in
main-and-dummy pairs. The dummy's 50 fF MIM sits below the Q1 row on the DIN
track, and ptap1 ties on both VSS columns flank every row.

The first drawing passed DRC and LVS, so no failure was met there. The
planted fault (one main Q1 half wired to DIN) is caught by LVS.

TIA margin lost to the TOUT wiring
   With the followers interleaved main, dummy, main, dummy, the TOUT track
   spanned 15.4 um and TOUT carried 5.4 fF of wiring. The ``tia_loop`` deck
   on the extracted pair gave 52.4 degrees at ss_cold with 0.72 nH, against
   58.0 on the schematic without wire loads (55.0 in the sign-off run of
   commit c86a3d0, with the former estimates). The followers are now
   common-centroid with the main pair inside, both Rc sit above the gap
   between them, and the TOUT and TREF tracks are 2.6 um apart. TOUT
   carries 4.9 fF and the margin is 52.7 degrees, 7.7 degrees above the
   row. The remaining loss was not traced further.

Operating point at ff_cold by the transient fallback
   On the schematic, and on the first drawing, every ``tia_loop`` run at
   ff_cold found its operating point only after gmin and source stepping
   failed. The present drawing converged without it until the offset loop
   was reworked; since then the deck at ff_cold with 0.72 nH uses the
   fallback again for all five of its operating points. The row
   op_tia_loop holds that point to the state after a supply ramp (see
   "Operating point at ff_cold reached only by the transient fallback").

What the extraction moved
~~~~~~~~~~~~~~~~~~~~~~~~~

Each pair of figures below comes from ``signoff sim signoff/colbond.toml``
on the circuits of commit 02a1868, before the offset loop rework, once on
the extracted pair and once with ``--schematic``. The schematic no longer carries the estimated wire loads
inside the pair, so it shows the drawn cell's whole effect. Core figures are
at zero DC photocurrent (``tia_block`` deck). Phase margin, bandwidth and
peaking are the worst over 0.72, 0.8 and 0.88 nH, with the wire length of
the worst case in parentheses.

========================  =========  ==============  ==============
Figure                    Corner     Schematic       Extracted
========================  =========  ==============  ==============
A                         tt         8.37            8.37
A                         ss_cold    7.78            7.78
A                         ff_cold    9.04            9.04
R_IN (ohm)                tt         66.0            66.0
R_IN (ohm)                ss_cold    75.9            75.9
R_IN (ohm)                ff_cold    54.7            54.7
C_IN (fF)                 tt         66.9            72.4
C_IN (fF)                 ss_cold    68.6            74.2
C_IN (fF)                 ff_cold    65.1            71.5
first core pole (GHz)     tt         29.5            26.1
first core pole (GHz)     ss_cold    27.8            24.7
first core pole (GHz)     ff_cold    33.5            28.9
second core pole (GHz)    tt         69.4            58.1
second core pole (GHz)    ss_cold    56.4            47.7
second core pole (GHz)    ff_cold    98.4            81.4
tia_pm (deg)              ss_cold    58.0 (0.72n)    52.7 (0.72n)
tia_pm (deg)              ff_cold    61.0 (0.72n)    55.6 (0.72n)
bandwidth (GHz)           tt         11.59 (0.72n)   11.63 (0.72n)
bandwidth (GHz)           ss_hot     7.93 (0.72n)    8.06 (0.72n)
bandwidth (GHz)           ff_cold    15.13 (0.88n)   15.15 (0.88n)
peaking (dB)              ff_cold    0.36 (0.88n)    0.45 (0.88n)
========================  =========  ==============  ==============

The transimpedance at 100 MHz is unchanged (71.07, 71.91 and 70.17 dBohm
at tt, ss_hot and ff_cold). Of the 5.5 fF that C_IN gains, 4.4 fF is the IN
wiring in the extracted netlist, and 0.85 fF of that couples to DIN. Over
all five corners and wire lengths, ``signoff run`` of the pair's own
configuration gives tia_pm from 52.7 to 57.6 degrees on the extracted
pair.

The extracted netlist puts each rppd body on a floating net of its own,
with about 1 fF to VSS for each R_F and up to 0.1 fF to the wires that
cross it. The kit's rppd model already carries the body capacitance to the
substrate (ca and cp of its model card, near 1 fF for a 2u by 4u R_F), so
that capacitance is not counted twice, and the small couplings to the
crossing wires act only through the floating body.

The ``pulse`` deck stopped on the extracted pair at first, because its
list of low-impedance devices named the Q1 and Q2 halves by instance, and
the extraction renames the parallel halves (x7 to x16). The TIA pair's
devices are now classified by base net. With the reworked offset loop, the
overshoot with 0.88 nH is 8.93% extracted against 8.68% on the schematic at
ff_cold, and 5.18% against 4.86% at ff_hot (``pulse`` deck, ``signoff
sim`` with and without ``--schematic``, commit 1a5c777).


Model
-----

The ``model`` bench runs the channel with a test current at IN and no
photodiode, and fits the model to the ratios of node voltages: the core from
IN to the R_F return, the input admittance, and the post amplifier and
buffer from the R_F return to the output. The pulse levels of the same run
give the output limit, and the channel's own ``ac`` and ``noise`` decks give
the comparison and the noise size. Unless noted, the figures below come from
that bench at tt with 0.72 nH (``signoff sim``, extracted TIA pair, circuits
of commit ae91997).

The output limit is set by the buffer sinks, 3.4 mA into each 50 ohm half of
the load, so the output stops near 340 mV and the transistors compress the
50 uA pulse by only 1.2%. A tanh limit at that level would compress it by
8.5%, so the model's limit has a fitted sharpness (n near 4.9).

Two real poles missed the core by 1.7 dB
   Fitted from 1 to 60 GHz, two real poles left 1.69 dB and 8.7 degrees of
   error. A right half-plane zero near 150 GHz (the collector-base
   feedthrough of Q1) brings the fit to 0.027 dB and 1.6 degrees.

Real poles of the post amplifier met at one frequency
   Three to five real poles all converged on a single frequency and missed
   the post amplifier by 1.9 to 5.6 dB between 0.3 and 40 GHz. Its
   active-feedback stages give complex poles. A real pole, two pole pairs
   (Q near 0.7 and 0.8) and a right half-plane zero fit within 0.06 dB.

C_IN alone missed the input admittance by 8% at 20 GHz
   With R_F and a plain C_IN the fit of the input admittance was 7.8% off at
   20 GHz and 23% at 32 GHz. The input device's base resistance in series
   with C_IN (10.8 ohm) brings the fit within 0.25% from 1 to 30 GHz.

Model bandwidth 4 to 5% high at every corner
   The first model gave 11.76 GHz against 11.24 GHz on the transistors, and
   3.5 to 4.9% high at the other corners. The core's gain to the R_F return
   is 7.3 at 100 MHz but 6.2 above 1 GHz (5.8 at 100 kHz), and the
   transimpedance reference at 100 MHz carries that step, 0.27 dB that the
   model lacked. A pole and a zero near 120 and 150 MHz now carry the step,
   and the core is fitted from 100 MHz. The error is 0.03 to 1.5% over the
   five corners and both wire lengths. Where the step comes from was not
   traced.

Post amplifier fit 0.29 dB off at ss_hot
   At ss_hot the fit's largest error was 0.285 dB, at 40 GHz, where the
   post amplifier is 14 dB down. The band now ends at 30 GHz.

White noise from the block run gave 0.85 uA against 0.99 uA
   The white input noise was first sized from the input-referred density of
   the block run, which has no photodiode. Without the photodiode's
   capacitance the voltage noise of the input stage hardly shows, so the
   model's integrated noise in the photodiode fixture was 14% low. The
   density is now sized from the channel's ``noise`` deck at the same corner
   and wire length.

The planted post amplifier fault stopped the bench
   With the stage 2 degeneration at a tenth of its width, the post amplifier
   gain rises from 1.5 at 100 MHz to 5.7 at 20 GHz, because the emitter
   capacitor's zero falls near 3 GHz. One zero missed that by 0.48 dB, and
   the output-limit fit then refused drives that reached only 0.37 V against
   a 0.32 V level. A bench that stops catches nothing. The post amplifier
   fit now takes a second zero where one is not enough, and the limit fit
   needs a tenth of compression at the largest drive. The fault now gives a
   model transimpedance of 56.4 dBohm (56.3 on the transistors) at ff_hot
   with 0.72 nH, and the row model_zt fails.

The review of the first model (design review, cases M1 to M11) led to the
model as it stands. Its rework met the failures below, at the commits named.

Core fit from 100 MHz failed at ff_cold
   At ff_cold the core's gain is 6.2 at 1 MHz, 8.15 at 30 MHz and 6.7 at
   1 GHz, and a fit that starts at 100 MHz sits on that hump: 0.219 dB
   against the 0.2 dB bound (commit 1cf2f70), so every model row was
   unmeasured there. The core is now fitted from 1 MHz with two gain steps
   (0.05 to 0.1 dB at the five corners), which also gives the model the
   core's DC gain near 6 and the pulse tail its right sign.

A DC sweep for the correction range stopped at ff_cold
   Sweeping DC photocurrent to 300 uA to find where the output leaves its
   offset stopped at 185 uA at ff_cold with a convergence failure in a
   dummy follower. The range now comes from the steered pair's share of its
   tail at 0 and 50 uA, which grows in proportion (122 uA at tt).

Core limit sharpness ran to 1034
   The core's output is linear up to a sharp knee that only the 1 mA pulse
   reaches, so the limit fit drove its sharpness to 1034 at ss_hot, and the
   model's operating point in the photodiode fixture then failed at ss_hot
   and ff_hot. The sharpness is now bounded at 20, the limit function is
   written so that no power of it can overflow, and the core's limit is
   held to 5% (3.7% at ss_hot) because the output limit sets every level
   from 200 uA up.

ngspice's integrated input noise was nan at ss_cold
   With the noise deck swept linearly to reach 6 GHz, ngspice's
   ``inoise_total`` came out as nan at ss_cold with 0.72 nH, and with a
   logarithmic sweep started at 9.96 MHz, so that 6 GHz lies on its grid, it
   came out as 10.8 uA. ngspice integrates every noise source on its own
   between sweep points, and at ss_cold some source makes that fail. The
   noise row is now integrated from the written input-referred spectrum by
   the deck's post script: 0.924 uA at ss_cold with 0.72 nH.

The planted fault was an error at six of ten runs
   ``signoff run --release`` of commit 23d43ab ran the fault's row model_zt
   at every corner and both wire lengths. At ss_hot and four other runs the
   faulty post amplifier missed the fit's 0.2 dB bound (0.327 dB at
   ss_hot), so the bench stopped, and a row with runs that give no value
   is an error, not a catch. The fits now always give the model, and their
   errors are figures held to the same bounds by the rows model_fit_db,
   model_fit_deg, model_out_limit and model_core_limit. The faulty circuit
   is then measured at every corner and fails model_zt.

The planted fault left ff_cold without a bandwidth
   The next ``signoff run --release`` (commit a5cef8d) found the faulty
   circuit measured at four corners, but at ff_cold its response, low at
   100 MHz and rising towards 20 GHz, never fell 3 dB below its 100 MHz level
   inside the 30 GHz sweep, so the bench stopped again. The bench now prints
   every figure it can, with a note for a bandwidth or low cut-off that has
   no edge in the sweep. The rows on those figures then have no value and
   fail, and model_zt is measured at every corner.

Datasheet plots
---------------

Noise sweep ended at 5.75 GHz
   The first noise plot stopped with an error, because no run of the
   ``noise`` deck reached 6 GHz. With ``dec 50 10meg 6g``, ngspice's
   ``.noise`` stops on the last point of its grid below the stop frequency,
   5.754 GHz, while ``.ac`` with the same kind of sweep ends on its stop
   frequency. The noise row was therefore integrated from 10 MHz to
   5.75 GHz, and extending every run along the slope of its last six points
   added 2.5 to 3.2% (ss_hot, 0.72 nH: 1.125 to about 1.16 uA; ``signoff
   sim signoff/colbond.toml noise`` at every corner and wire length,
   extracted TIA pair, commit 1cf2f70). The ``noise`` deck and the model's
   noise deck now sweep linearly in 10 MHz steps from 10 MHz to 6 GHz, which
   gives 1.012 uA at tt with 0.8 nH against 0.985 uA before, and the plot
   refuses a sweep that stops short of its band.

Model records
-------------

Model decks on more than one thread
   Run outside signoff, ngspice ran the compiled model on more than one
   thread. The 14 model runs of ``make linearity`` took 86 s and 181 s of
   CPU, which broke the two-core budget of the records. The record scripts
   now start ngspice with ``OMP_NUM_THREADS=1``, as the sign-off runs do,
   and the same runs take 31 s.

Settling to 1% decided by the offset loop
   The first linearity record gave a settling time of 8.9 ns on the model
   and 19.4 ns on the transistors, at 1 uA and at 50 uA. After a 500 ps
   pulse both undershoot by 1.1% of the peak, just past the 1% band, so the
   time is set by how late the undershoot peaks (4 ns after the pulse's end
   on the model, 11 ns on the transistors) and not by the pulse's own fall.
   The record keeps the 1% figure and adds settling to 2% and the width at
   half peak, which compare the fast part of the response apart from the
   loop. With the model of commit 23d43ab the picture is the same: 10.3 ns
   against 19.3 ns, with an undershoot of 1.2% at 4.0 ns on the model.

Slow undershoot of the model after the 1 mA pulse
   With the model of commit 23d43ab the 1 mA pulse is stretched as on the
   transistors (589 ps at half peak against 638 ps), but the model then
   undershoots by 3.5% of its peak 5.3 ns after the pulse's end and is
   outside 2% for 13.9 ns. The transistors undershoot by 13% for 0.3 ns and
   then by 1.2% at 15 ns (``make linearity`` at commit 98c25a1). The cause
   was not traced and the model was not changed; the record gives both
   figures.

Overload recovery of the model 28% short
   After 1 mA of DC photocurrent both netlists swing to the opposite output
   limit at the release, because the offset loop's correction sits at the
   end of its range. The model is back within 10 mV after 269 ns, the
   transistors after 371 ns, and the transistors hold the opposite limit
   for 246 ns against 85 ns (``make overload`` at commit 98c25a1). The
   model was not changed; the record gives the transistors' figure for use.

Second record of one make run marked dirty
   Run as ``make linearity pulse-train``, the pulse-train plot named its
   commit with ``-dirty``, because the commit was read when each plot was
   drawn and the linearity plot, a committed file, had just been rewritten.
   The Makefile now reads the commit once, when make starts.

Overload baseline took half of the edge
   The first overload measurement took its baseline over the 200 ns that
   end at the overload's half height, which holds half of the rising edge.
   Its own test, a flat 300 mV overload from a 2 mV baseline, read 2.75 mV.
   The baseline and level windows now end 100 ns before the edges.

Modes
-----

The figures below come from ``signoff sim signoff/colbond.toml`` runs of the
named bench on the schematic blocks with the extracted TIA pair, at the corner
named, during the work that led to commit 83b3735.

Operating point lost at ff_cold with the first standby switches
   The first standby cut in the bias block pulled pptat to VDD with a PMOS
   and switched the gate of the IREF mirror copy. The ``pulse``, ``ac`` and
   ``open_pins`` decks then lost their operating point at ff_cold, where it
   had been reached by source stepping. Taking the pptat pull-up out alone
   restored it, so the PTAT core is now stopped by pulling its NMOS cascode
   gates to VSS. The copy is cut at its source, with a matched always-on
   switch under the IREF diode; that change was made in the same attempt and
   was not shown to matter.

Standby budget at ff_hot
   Every path from VDD in standby, from the ``standby`` deck at ff_hot with
   each block on a supply of its own (mean over the last 2 us of 10 us of
   standby, commit 83b3735):

   ==================================  ==========  ===========================
   Path                                Current     Note
   ==================================  ==========  ===========================
   IREF pin (bench source on VDD)      100 uA      the reference diode stays on
   post amplifier                      4.51 uA     cascode line divider, 4.04 uA
   bias                                33 nA       leakage
   output buffer                       5.2 nA      leakage
   offset loop                         0.78 nA     leakage
   mode pin buffers                    0.65 nA     leakage
   whole supply                        104.55 uA   0.274 mW at 2.625 V
   ==================================  ==========  ===========================

Low-gain pair peaked at ff_cold
   The first low-gain pair, with 100 um sinks on each emitter and no input
   filter, gave 1.27 dB of peaking and 20.8% of overshoot on a 200 uA pulse
   at ff_cold. The sinks' drain capacitance made an emitter zero. The sinks
   were halved, and base resistors with a capacitor across the bases roll off
   the TIA ringing, which grows at 200 uA.

Expansion at 200 uA in low gain
   The gain at 200 uA read 0.39 to 0.46 dB above the gain at 20 uA, because
   stage 1's feedback pair (0.2 mA) was 78% steered. A second 0.2 mA feedback
   tail that runs only in low gain (xmf1l) brought ff_cold to 0.21 dB.

Low-gain base resistors above 1 kohm
   With 1.5 kohm base resistors the low-gain pair counted as driven from high
   impedance and reached 1.83 V against the 1.6 V limit. They were cut to
   900 ohm, sized on the nominal sheet alone, and the stress check then
   listed the pair by name among the bases driven from below 1 kohm.

Low-gain bases driven from above 1 kohm at the slow corners
   The 900 ohm base resistors left out the stage 1 follower's output and the
   higher rppd sheet of the slow corners: with every block extracted the
   drive of each base was 950 ohm at tt, 1033 ohm at ss_cold and 1055 ohm at
   ss_hot, and 1051 and 1027 ohm at two crossings. Because the stress check
   named the pair as low-impedance, only the 2.0 V limit was applied where
   the 1.6 V limit held, and the pair reached 1.93 V at ss_cold on a 200 uA
   pulse. The ``base_drive`` deck now opens a 6 ohm probe resistor at each
   base, feeds the base a copy of its resistor's end, and reads the drive at
   10 MHz in low gain at every corner (rows lowgain_base_drive and
   lowgain_base_drive_cross). The fix: 610 ohm base resistors, and 6 fF in
   place of 2 fF across the bases so that the low-gain roll-off stays where
   it was. Six capacitors were tried with 610 ohm, by editing both values
   into the schematic and the extracted netlist (``signoff sim`` of the ac
   and pulse decks at ss_hot and ff_cold; bandwidths at ss_hot with 0.72 nH,
   overshoots at ff_cold with 0.88 nH):

   ================  ==========  =================  =========  =========
   Base resistors,   lowgain_bw  lowgain_overshoot  overshoot  bw
   across bases      (GHz)       (%)                (%)        (GHz)
   ================  ==========  =================  =========  =========
   no probe (*)      6.69        13.89              10.78      7.41
   900 ohm, 2.2 fF   6.52        13.06              10.73      7.40
   610 ohm, 2.2 fF   7.33        16.06              10.96      7.44
   610 ohm, 3.4 fF   7.09        15.16              10.87      7.40
   610 ohm, 4.6 fF   6.83        14.17              10.79      7.37
   610 ohm, 5.7 fF   6.60        13.22              10.70      7.34
   610 ohm, 6.3 fF   6.48        12.68              10.66      7.32
   610 ohm, 7.0 fF   6.35        12.11              10.62      7.30
   ================  ==========  =================  =========  =========

   (*) 900 ohm and 2.2 fF before the probe resistors were drawn: the
   clean-clone CI run of commit 022acc5, whose circuits commit df3bc45
   keeps (an ac run of df3bc45 at ss_hot gave the same 6.69 GHz). The probe
   resistors and their wiring add about 1 fF to each base node in the
   extraction, and the low-gain roll-off is that sensitive to it. At the
   low-gain bandwidth of 900 ohm and 2.2 fF with the probes, 610 ohm gives
   about the same low-gain overshoot (12.9% against 13.1%), so the drawn
   6.0 fF keeps the roll-off where it was with the probes; against the
   circuit before them the low-gain bandwidth is 0.16 GHz lower and the
   low-gain overshoot 1.0 point lower, which the open low-gain overshoot
   row is better served by while the bandwidth keeps 9% of margin.

   Drawn and extracted with 610 ohm and 6 fF (``signoff run`` of commit
   faa4787): the drive is 581 to 719 ohm over the five corners (648 ohm at
   tt), lowgain_bw 6.527 GHz at ss_hot, lowgain_overshoot 12.88% and
   overshoot 10.67% at ff_cold with 0.88 nH, and bw 7.32 GHz at ss_hot.
   The lower drive lets the capacitors hang more on the follower output in
   high gain, which costs 0.08 GHz of bandwidth at ss_hot.

Probe resistor too close to the base rppd, and a lost figure
   The first drawing of the probe rsil stood 1.0 um above the base rppd's
   top contact, which left 0.26 um between their EXTBlock shapes and
   between the rsil's EXTBlock and the rppd's pSD, against 0.31 um (DRC
   EXTB.b and EXTB.c); it stands 1.1 um above now. The first
   ``base_drive`` deck read the plus side's drive into a vector of the first
   ac plot, which the second ac run left behind, so the deck stopped; the
   value is now kept in a variable between the runs.

Low-gain overshoot at ff_cold with 0.8 and 0.88 nH
   In low gain the overshoot on a 200 uA pulse is 10.8% (0.8 nH) and 12.9%
   (0.88 nH) at ff_cold, against 10%. The TIA output itself overshoots 9.2%
   at 10 uA and 16.1% at 200 uA there (0.88 nH), and the post amplifier only
   trims it. Three attempts were recorded:

   - 900 ohm base resistors with 2 fF across the bases: 10.8% and 12.9%;
   - 4 fF across the bases: 8.1%, but 5.5 GHz of low-gain bandwidth at
     ss_hot, against 6 GHz;
   - narrower low-gain sinks: 10.6%, with the low-gain pair at 1.986 V of
     Vce at ss_cold against 2.0 V.

   The row stays open with its figure. A fix belongs in the TIA, which the
   modes must leave as drawn.

Standby level of the cascode line
   With the stage 1 cascode line on a divider at 0.57 VDD the cascodes sat at
   1.536 V at ss_cold. 0.62 VDD balances them against the input devices while
   the TIA outputs fall to 0 V.

Stress at wake-up
   The ``standby`` bench first gave 2.27 V across a stage 1 input device at
   ff_hot, 65 ns after STANDBY fell. VBN, and with it the stage 1 tail, comes
   back well before VTIA lifts the TIA outputs, while the cascode line had
   returned to VDD at once. Holding the line on its divider until a node
   (cbhold) has run down from VBN moved the fault to the cascodes (1.79 V at
   ff_cold), which then carried the tail current with their bases on the
   divider, and a 0.72 VDD divider moved it back to the input devices (1.68 V
   at ff_hot) and lost the operating point at ss_hot. The kept design also
   holds the stage 1 tail off until cbhold has run down, so neither device
   of stage 1 conducts across a high Vce. The worst figure is now 1.56 V at
   ff_cold, and wake-up takes 0.63 to 0.73 us.

Channel that did not wake
   The first tail hold passed VBN to the stage 1 sink through an NMOS held on
   by SBYB, against a pull-down held on by cbhold. The pair drew current from
   VBN, which fell to 0.52 V, too low to run cbhold down, so the channel
   never woke (the ``standby`` bench could not find a settled output). The
   pass device is now driven from an inverter of cbhold and carries no DC.

Follower sinks opened before the tails
   The foot switches under the follower sinks opened with STANDBY, while VBN
   still held the stage 2 and 3 tails for some ns, so a stage 2 device held
   1.69 V (ss_cold) with its base left by its follower. The foot switch gates
   now fall through a weak pull-down on 0.1 pF and open 70 to 85 ns after
   STANDBY, where VBN is below 0.1 V after 12 ns (``standby`` at tt,
   ss_cold and ff_hot).
   A first version had the pull-up on the wrong phase, which kept the sinks
   open in normal operation, and the ``standby`` bench showed a channel that
   did not settle.

Offset loop hump at ss_cold
   The integrator switches of the first hold cut were 0.6 um transmission
   gates. Their resistance with the capacitance of the transconductor output
   raised the offset loop's hump near 24 MHz from 0.15 to 0.44 dB at ss_cold
   (``ac``, 0.8 nH). At 3 um it is 0.19 dB; the HOLD edges then move the
   output by 0.29 to 0.61 mV (``hold`` at ss_cold, tt and ff_cold), against
   3.6 mV.

Transconductor output floated up in standby
   With the tails off, the transconductor output rose to 2.6 V at ff_hot, and
   the integrator drifted 0.25 mV over 10 us and took a 13 mV kick at
   wake-up. Small PMOS pulls now turn both mirrors off in standby: 0.015 mV
   of drift and a 5.6 mV kick, which the loop settles with the rest of the
   wake-up.

Recovery from a 1 mA return in hold
   With HOLD high the output is back within 3.6 mV (2% of a 50 uA level) of
   its level 4.3 to 9.0 ns after a 1 mA, 500 ps return, at four corners,
   against 2 ns. Without self-heating the channel settles from below, with
   -3.2 mV left 2 ns after the return (tt). The self-heating of the post
   amplifier and buffer adds a bump of +4 to +5 mV near 4 ns, which decays
   with the devices' thermal time constants; turning it off in any one stage
   of the post amplifier brings the recovery under 1 ns. Three attempts were
   recorded at tt, with the 0.6 um integrator switches:

   - as built: 6.50 ns, with 4.29 mV left from 2 ns on;
   - stage 3 and the output followers at Nx=9 instead of 6: 6.36 ns;
   - also stage 2 at Nx=10 instead of 7: 5.88 ns, with 3.85 mV left.

   None was kept, because each added capacitance for no pass. With the 3 um
   switches the figure is 4.34 ns at tt and 5.22 ns at ss_cold. The row stays
   open with its figure.

First hold fault too weak
   The first planted hold fault drove only the PMOS of the integrator switch
   from the wrong phase and moved the hold figures by under 1 mV at tt, so no
   row caught it. The kept fault drives the steering gate from the wrong
   phase: 25.9 mV over 10 us of HOLD at tt.

Wake-up read on the difference alone
   In standby both outputs fall together, so their difference stays within
   5 mV and the first wake-up figure was 0. The bench now holds each output
   and their difference to their levels before standby.

Open pins at ff_hot
   The open-pin deck lost its operating point at ff_hot, and at ss_hot with a
   nodeset, because the open pins are held only by their pull-downs. It now
   starts from a supply ramp, which is also the case it stands for.

Vectors lost between analyses
   The gain step of the ``ac`` deck read vectors of an earlier analysis after
   a second ``ac`` had made a new plot, and ngspice stopped with "no such
   vector". The values now pass between analyses as ``set`` variables.

Pole fit that depended on the host
   On a host without AVX-512 the core fit of the model tests landed in
   another minimum (f_s2z and f_s2p 6% off, 0.83 dB of error). The guessed
   starts with an early exit are replaced by starts from a vector fit of the
   data (30 relaxed relocations, at the asked order and one above). The first
   vector fit, unrelaxed and with a free numerator, gave 3.3 dB on the real
   core; the relaxed form holds the numerator to the asked zeros. At ff_cold
   the post amplifier's fit still lost a pole to the offset loop's doublet
   until the start one order higher was added. A test now perturbs known
   responses by parts in 1e9 and gets the same fit.

Model recovery after 1 mA
   Driving the model's slow gain steps from the limited core output still
   left 6.7 ns of settling at tt, because they charged fully while the core
   was limited; capping their drive at the core swing that takes the output
   to its limit fixed that. Without a storage time the ratio of settling
   times was 0.25 at ff_cold, where the transistors hold their limit after
   the pulse and then undershoot. The block runs drive IN with no photodiode,
   so the storage cannot be fitted there; t_sat is a fixed 60 ps chosen at tt
   and ff_cold, and ss_hot, ss_cold and ff_hot check it. A stored charge on
   the input junction, fitted from the block run, was tried and gave a 5.6 ns
   tail at ff_cold.

Output offset after LOWGAIN rose
   The first full sign-off of the modes gave 6.59 mV of output offset 1 us
   after LOWGAIN rose (ss_hot, sample 15 of 16), against 5 mV. The gain
   change stepped the output by -39 mV there, and in low gain the loop,
   with 12 dB less loop gain, settled it with a time constant of 350 ns that
   grew to 870 ns at the hot corners. A second transconductor tail now runs
   in low gain, three times the current in all, and the integrator
   follower's tail grew from 40 to 100 uA to take it in hold: 3.84 mV at
   ss_hot (``offset`` with 16 samples at ss_hot and ff_hot), and 65.29 mW
   at tt in high gain (``signoff run --release`` of commit 4e07be8).

Modes at the crossings
   The mode benches were run once at the four crossings of
   ``signoff/crossings.toml`` (``signoff sim`` on the circuits of commit 6cdc690):

   - ``standby``: 0.25 to 0.27 mW, wake-up in 0.61 to 0.72 us, the pulse
     after wake-up within 0.001% of the one before, vce_max at most 1.84 V
     and vce_highz at most 1.52 V;
   - ``hold``: shift at most 0.51 mV and release at most 0.54 mV; the
     recovery in hold is 3.89 ns at hbt_slow_res_low_cold, as at the locked
     corners, and under 1 ns at the others;
   - ``open_pins``: 129 to 228 mV for the 50 uA pulse;
   - ``ac`` and ``pulse`` in low gain: a step of 11.4 to 13.2 dB, at least
     7.99 GHz, at most 0.06 dB of peaking, at most 5.8% of overshoot and
     0.24 dB between 200 and 20 uA;
   - ``offset`` to 6 us with 16 samples: at most 3.35 mV 1 us after LOWGAIN
     rose (ff_hot_low_vdd).

   No mode missed there beyond the hold recovery, which is listed, so no
   crossing row was added.

CI time
   The first sign-off with the modes took 25 min for the channel's
   configuration alone (145 CPU-minutes), against about 21 min for the
   whole CI before. Four changes brought it back, with every row and
   limit kept:

   - the operating-point check of every deck and the offset deck take steps
     of up to 4 ns, which gave the figures of 1 ns steps to five digits in
     a half to a third of the time;
   - the planted post amplifier fault is aimed at model_zt_tt, the typical
     corner of model_zt, so it reruns one model run rather than five;
   - the offset runs of the crossings stop at their offset read, because
     the LOWGAIN changes after it have no crossing row;
   - ``make check`` runs the three configurations side by side with the
     tests, so that each one's tail of long runs is filled by the others.

   ``signoff run --release`` of commit 4e07be8, the three configurations
   side by side on 8 cores, took 764 s for the channel, 398 s for the
   crossings and 95 s for the drawn pair.


Drawing every block
-------------------

Each block is drawn by a klayout.db script of its own in ``layout/`` with
the kit's PCells, and checked by a configuration of kind analog of its own
name in ``signoff/``. The channel and crossing configurations simulate every
block from its extracted netlist; only the nets between blocks keep their
estimated loads in ``cells/colbond_rx.sp``, because the channel top is not
drawn. Areas are signoff's own (``BLOCK.area_um2``).

==========  =========  ==================================================
Block       Area um2   Matching and floorplan
==========  =========  ==================================================
tia_pair    2610       Q1 halves alternating main and dummy, followers
                       common-centroid, each resistor beside its twin
post_amp    16074      the INP half mirrors the INN half; the input quad
                       in A B A B order, each rsil load as crossed halves,
                       the low-gain pair in its own row under the stage 2
                       pair, tails and small sinks in side columns
out_buffer  2897       the OUTN half mirrors the OUTP half about the output
                       axis, each sink four rows of 17 fingers
dc_loop     16513      transconductor pair and PMOS mirror common-centroid
                       (1a 2a 2b 1b) about one axis, the hold switches
                       mirrored against their twins about gm_out, the
                       correction devices side by side with IN and DIN
                       4.3 um apart on the bottom edge
bias        21404      the PTAT unit pair in the centre of a ring of eight
                       Nx=2 devices, the core replica in a column on the
                       edge that faces the TIA pair, in the core's
                       orientation, the MIM plates over the circuit
modes       608        three buffers between the rails, the pull-downs
                       under VSS
==========  =========  ==================================================

Two schematic changes came with the drawing, each with the same devices in
sum: the PTAT 8x side of the bias is eight Nx=2 instances in place of four
Nx=4, for the ring, and the post amplifier's cascode-line divider is 19 and
31 straight 25 um strips in place of two 475 and 775 um resistors, which
the kit's model gives about 1% more resistance through their ends.

Sink headroom read from device names
   The pulse post script found the current sinks by their schematic
   paths. The extracted buffer names its 136 sink fingers x0 to x135, so
   the run stopped. The list now names each sink by its drain and source
   nets (``between DRAIN SOURCE``), which extraction keeps, and reads a
   finger with drain and source exchanged the same way.

Probes and alters by device name
   The offset loop's phase-margin deck opens the loop at ``xrg``, the
   offset deck reads the correction currents of ``xmc1`` and ``xmc2``, the
   standby deck the pass device of the bias, and the post amplifier's loop
   deck alters ``xbk1p`` to ``xbk3n``. Magic's netlist keeps no such name
   but a lone npn13G2's. ``make pex`` now gives each device that alone has
   its nets, in the layout and in the schematic, its schematic name
   (``benches/pex_netlist.py``). The stress lists take the post amplifier's
   input halves by their base nets, because extraction merges the halves.

Finger-by-finger netlists doubled the run time
   Magic extracts every finger of a multi-finger MOS as a transistor of its
   own: 136 in the buffer alone, against two in the schematic. A pulse run
   at tt took 40 s on that netlist against 22 s on the schematic. The
   extracted netlists that the benches simulate now merge the fingers that
   share gate, bulk, length and channel nets into one device with their
   widths, finger counts and junction areas added, which is how the kit's
   subcircuit takes a multi-finger device; a comment in the kit's model
   file asks the extractor for such totals. signoff checks that the merged
   netlist matches the schematic and holds Magic's wiring capacitance. The
   two forms do not simulate alike: a 340 um sink of 68 fingers gave
   157 fF at its drain as one device (the schematic's value) and 180 fF as
   68 devices, and the overshoot at ff_cold with 0.88 nH was 8.55% on the
   merged netlist and 10.15% finger by finger (buffer, mode pins and TIA
   pair drawn, ``signoff sim signoff/colbond.toml pulse``). The sign-off
   uses the merged form; the finger-by-finger figure is kept here as the
   sensitivity of that row to the device model's per-instance terms.

Output buffer wiring
   The drawn buffer puts about 48 fF of wiring on each output (28 fF to VSS
   and 17 fF to VBN, mostly along the sink drains). With it the overshoot at
   ff_cold with 0.88 nH rose from 8.37% to 8.55%.

TIA pair margin
   The extracted pair gives 49.6 to 52.7 degrees of TIA loop margin at
   ss_cold with 0.72 nH, against 55 to 58 degrees on the schematic without
   wire loads. About 5 degrees were lost to the pair's wiring already in the
   first drawing (see "TIA margin lost to the TOUT wiring").

Bias drawn
   With the bias extracted, the VTIA regulator's margin at tt fell from 81
   to 76 degrees; start-up settles within 0.01 us of the schematic at every
   corner.

Attempts that were taken out again
   Two circuit changes for the open mode rows met their rows with every
   block drawn but cost other rows, so both were taken out; each is
   recorded as attempt 4 in ``doc/attempts/``. A follower sink switched
   in with LOWGAIN brought the low-gain overshoot to 9.14% but moved the
   output offset by up to 17.5 mV 1 us after LOWGAIN rose. Cascodes on post
   amplifier stages 2 and 3 brought the recovery in hold to 1.42 ns but
   slowed the transistors' settling after a 1 mA pulse at ff_cold from 0.59
   to 0.88 ns, beyond what the model follows.

CI time with every block drawn
   The review of commit db69dcf measured 216 CPU-minutes for ``.ci/run``
   with one block drawn. Drawing the other five adds five configurations
   and makes every channel run heavier, so the decks were trimmed. Each
   change below was kept only where every figure of its deck moved by less
   than a tenth of its margin at two corners, on the same circuit:

   - The pulse and standby decks save only the node voltages that their
     figures read (``benches/stress_nodes.sp``, generated from the cells by
     ``make stress-nodes`` and checked against them by a test), where they
     wrote every vector before: the pulse deck's node file went from 135 MB
     to 5.4 MB a run, with the same figures at tt.
   - The pulse deck runs 3.7 ns in place of 5 ns, with the 50 uA pulse at
     0.3 ns and the 5 uA pulse right after the tail window; the step stays
     at 1 ps. At ff_cold and ss_hot, over the three wire lengths and in
     both gains, every figure stayed to five digits except the 5 uA level,
     which moved by 24 uV, so gain_ratio_db moved by at most 0.013 dB
     against a tenth of its margin of 0.025 dB.
   - The start-up deck runs 15 us in place of 30 us, with the pulse at
     14 us; every figure stayed to five digits at ss_hot and ff_cold.
   - The transient-only decks use ngspice's KLU solver. At ss_cold and
     ff_cold every figure stayed to five digits but for the hold release
     (0.4396 to 0.4372 mV), the hold recovery (1.427 to 1.424 ns) and the
     standby pulse error (0.0001 to 0.0038%). The offset deck gave the same
     figures to six digits on four samples at ss_hot.
   - The model bench's large-signal block run takes 10 ps steps in place
     of 2 ps, as its low-gain twin already did, because only the settled
     level of each pulse is read. At tt and ff_cold with 0.72 nH the model
     rows moved by at most 0.045% (core limit error) and 0.014 (settling
     ratio), and that run took 107 s in place of 280 s.
   - Drawn blocks are simulated with the fingers of each MOS merged (see
     "Finger-by-finger netlists doubled the run time").
   - The planted hold fault is aimed at hold_shift_tt, the typical corner of
     hold_shift, so that it reruns one hold run rather than five.

   CPU time by bench in ``signoff run --release`` of commit 3e6764e, every
   configuration side by side on 8 cores: each configuration's user and sys
   time from ``time``, shared out over its benches and checks by their runs'
   wall time (the runs overlap, so this is an estimate). The tests are not
   counted.

   ==================  ===========  ====  ======================================
   Bench or check      CPU-minutes  Runs  Configurations
   ==================  ===========  ====  ======================================
   offset              52.0         144   colbond, crossings
   pulse               42.6         41    colbond, crossings, out_buffer
   model               38.2         10    colbond
   ac                  24.8         40    colbond, crossings
   tia_loop            16.5         40    colbond, crossings, tia_pair
   startup             15.0         15    colbond, crossings, bias
   noise               13.7         30    colbond, crossings
   hold                8.0          5     colbond
   post_amp_loop       7.9          15    colbond, crossings, post_amp
   open_pins           6.6          10    colbond, modes
   dc_loop             5.4          15    colbond, crossings, dc_loop
   standby             5.3          5     colbond
   vtia_loop           3.9          10    colbond, crossings
   faults              3.7                colbond, tia_pair, dc_loop
   drc                 3.7                six blocks
   hold_train          2.5          1     colbond
   dc_loop_step        1.7          10    colbond, crossings
   lvs and pex         0.2                six blocks
   all                 251.6              colbond 175.0, crossings 50.7,
                                          tia_pair 7.2, bias 6.3, post_amp 4.0,
                                          modes 3.8, dc_loop 2.9, out_buffer 1.5
   ==================  ===========  ====  ======================================

   The whole of ``.ci/run`` on a clean clone (tests and every
   configuration, empty HOME) took 33 min 40 s and 233.6 CPU-minutes on
   8 cores for commit abb93b0, and 26 min 44 s and 187.3 CPU-minutes for
   commit 022acc5, against 150. The same pulse run of one netlist took
   21 s early in this work and 39 s two hours later on this machine, so the
   figure also moves with the host. Later the same day, with two small
   base-drive runs more, it took 10 min 14 s and 71.3 CPU-minutes for
   commit 8cc6b1a, when a pulse run took about 10 s. The limit is met on a
   fast host and missed on a slow one, so it stays listed. The offset deck's 144 runs, the pulse
   deck and the model bench are where more time would have to come from.

   Two more cuts were tried and dropped. Offset steps of 8 ns in place of
   4 ns stopped one sample at ss_hot on a timestep too small. A 1 us supply
   ramp in place of 2 us, for the offset deck and the operating-point
   check, gave the same figures at ss_hot and ff_cold but stalled in the
   sign-off run (tt sample 3 of the offset deck, one crossing sample, and
   the TIA pair's loop runs at tt), so both went back to 2 us.

Model pulse train stopped
   ``make pulse-train`` on the model fitted to the drawn blocks (commit
   3e6764e) stopped in its post script: the model train's time column does
   not increase at data row 222046 of 21 us. ``make linearity`` ran on the
   same fit. The cause was not traced, so the records stay those of the
   model of commit 23d43ab and are listed as open.

Overshoot at ff_cold with every block drawn
   With all six blocks extracted the overshoot at ff_cold with 0.88 nH is
   10.78% (``signoff run --release`` of commit 3e6764e), against 8.37% with
   the TIA pair alone drawn. It rose to 8.55% with the buffer and mode pins
   drawn, and most of the rest came with the post amplifier, whose follower
   outputs carry 9 to 11 fF of wiring. A smaller stage 2 emitter capacitor
   cut the peaking but not the overshoot (``doc/attempts/overshoot_1.rst``).
   With the low-gain base resistors cut to 610 ohm and 6 fF across the
   bases it is 10.67% (``signoff run`` of commit faa4787). The row is listed
   as unmet.

Offset after a LOWGAIN change with the drawn blocks
   Sample 12 of 16 at ss_hot gives 12.64 mV 1 us after LOWGAIN rises. The
   offset loop's correction runs out of range there: the integrator keeps
   falling while the output stays at -12.6 mV. The loop needs about four
   times the correction in low gain for the offsets behind the gain step,
   and this draw needs more than the steered pair gives. The extracted
   netlists hold other instances than the schematics, so their fixed-seed
   draws differ from those of the earlier runs, which stayed under
   3.84 mV. The probe resistors at the low-gain bases changed the draws
   once more, and on those all 16 samples stay under 2.46 mV at every
   corner (``signoff run`` of commit faa4787), so the row is met. The range
   is still short for some draws; the datasheet lists the low-gain offset
   with DC photocurrent as not met.

Planted fault lost to a shared temporary folder
   In the first clean-clone CI run with every block drawn, the planted hold
   fault's build stopped: the kit's PCell library could not find
   ``ptap1_code.py``. The library writes each preprocessed module into the
   temporary folder and deletes it once loaded, and two fault copies were
   drawing layouts at once. ``make layout`` now gives each draw a temporary
   folder of its own.

Stage 3 tail beyond the reach of a substrate tie
   The post amplifier's stage 3 tail, xm3, is one row of 69 fingers with
   95.5 um of N+ active, and its nearest substrate ties were those of the
   side columns and the stage rows. Parts of the row near both ends lay
   more than 20 um from any tie, against the kit's latch-up rule LU.b. The
   kit's deck, which the drc check runs, flags an N+ shape only where no
   part of it comes within reach of a tie, so the row passed it. A ptap
   strip the length of the row now lies 2.1 um above its active area,
   joined to the source bus on Metal1, so every part of the row is within
   7.1 um of a tie. The cell grew from 15961 to 16074 um2.

Operating-point ramp stopped by 0.2 fF
   With that strip drawn, the extracted post amplifier has 0.2 fF more
   between VBN and VSS, and the supply ramp of the operating-point check
   stopped on a timestep too small at tt with 0.8 nH in the ac, noise and
   tia_loop decks (at 1.364 us, in ``xq1cn``). There the TIA output turns on
   as the supply passes 1.7 V, and the stage 1 collectors drop 0.3 V within
   10 ns, which a 4 ns step crossed with no Newton solution. The ramp now runs
   with a truncation-error tolerance of 1 in place of ngspice's 7, so the
   steps shrink at that edge. The seven channel decks that hold the check
   ran once with each tolerance at all five corners on the drawing with the
   strip (``signoff sim signoff/colbond.toml``, 85 runs each): with 1 all
   ran, the 82 that ran with 7 gave the same printed figures, and the runs
   took 15.4 CPU-minutes against 14.1.
