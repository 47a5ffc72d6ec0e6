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

Every row of that run was met. The divider stays on in standby, because it
keeps the cascodes' Vce within their limit there, and raises the standby
power from 0.25 to 0.45 to 0.59 mW against the 1 mW row. The high-gain
bandwidth at ss_hot rose from 7.30 to 7.53 GHz. The VCAS and VTIA drag of
an overloaded core is still there; at tt the tail after 2 ns is 1.45 mV
against 3.45 mV before. The figures with the blocks extracted are in the
sign-off run.
