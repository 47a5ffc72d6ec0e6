Recovery in hold, attempt 4: cascodes on post amplifier stages 2 and 3
=======================================================================

Diagnosis: at ff_cold, as built, the recovery is 5.62 ns with a 4.26 mV
tail. Turning the self-heating off (selft=0) in one group at a time, with
``signoff sim signoff/colbond.toml hold --corner ff_cold --schematic``:

==================================================  ================  ============
selft=0 in                                          recovery_hold_ns  tail_hold_mv
==================================================  ================  ============
none (as built)                                     5.62              4.26
stage 2 pair and low-gain pair                      1.14              2.39
stage 3 pair                                        1.03              3.03
output buffer followers                             4.31              3.68
stage followers and feedback pairs                  6.78              4.90
==================================================  ================  ============

The two pairs that switch fully on a 1 mA return dominate. Each of their
devices sat near Vce = 1.6 V against a load drop of 0.2 to 0.35 V, so its
dissipation followed its current, and the two sides of a pair heated apart.

Circuit: npn13G2 cascodes on both pairs (Nx=7 on stage 2, where the
low-gain pair shares them, and Nx=6 on stage 3), with their bases on a
line at 0.76 VDD from a 6 kohm and 19 kohm divider with 1 pF. The pairs
then sit at Vce = 0.35 to 0.55 V and the cascodes take the swing, where
their Vbe does not move the collector current. The stage 2 emitter
capacitor went from 110 fF to 80 fF, because the cascodes raised the
bandwidth and with it the high-gain overshoot at ff_cold (9.09% before,
8.51% after).

Run: ``signoff sim signoff/colbond.toml hold standby post_amp_loop startup
noise pulse ac dc_loop_step --schematic --samples 0`` on the circuit of
commit fb355e5, every block as its schematic.

==========  ================  =========
Corner      recovery_hold_ns  Limit
==========  ================  =========
tt          1.09              2 ns
ff_cold     1.25              2 ns
others      0.73 to 1.16      2 ns
==========  ================  =========

Every row of that schematic run was met. The divider stayed on in
standby, because it keeps the cascodes' Vce within their limit there, and
raised the standby power from 0.25 to between 0.45 and 0.59 mW against the
1 mW row. The high-gain bandwidth at ss_hot rose from 7.30 to 7.53 GHz.

The full channel run that followed (``signoff run signoff/colbond.toml`` on
commit f111703, every block but the post amplifier extracted, with the
low-gain change of the other attempt 4 in as well) met hold_recovery
(1.42 ns at ff_cold) but missed two model rows that had been met:

- model_settle_1ma: 0.42 at ff_cold with 0.88 nH (at least 0.5). After a
  1 mA pulse the transistors now settle in 0.88 ns there against the
  model's 0.37 ns. A likely cause is that the pairs saturate under the
  overload, because their bases rise while the cascodes hold their
  collectors; no run checked it.
- model_fit_db: 0.217 dB at ss_hot (at most 0.2), because the cascodes
  change the post amplifier's response beyond what the fitted poles take.

Not kept: the cascodes went out again in commit e9b98eb, so the row stays
open with attempts 1 to 4 recorded. A cascode line high enough to keep the
pairs out of saturation at ff_cold, and a model with a fitted storage time,
would be the next attempt.
