Recovery in hold, attempt 1: as built
=====================================

Circuit: the offset loop with its hold steering (0.6 um transmission gates),
the post amplifier and buffer as in commit 14f3e38.

Run: ``signoff sim signoff/colbond.toml hold --corner tt,ss_hot,ss_cold,ff_cold,ff_hot``.

==========  ================  ========================  =========
Corner      recovery_hold_ns  tail_hold_mv (from 2 ns)  Limit
==========  ================  ========================  =========
tt          6.50              4.29                      2 ns
ss_hot      0.35              3.28                      2 ns
ss_cold     8.95              4.93                      2 ns
ff_cold     6.14              4.78                      2 ns
ff_hot      4.65              3.75                      2 ns
==========  ================  ========================  =========

With the self-heating turned off (selft=0) in stage 1 alone, in stage 2
with its followers and feedback pair alone, or in the stage 3 pair alone,
the recovery at tt is 0.76 to 0.97 ns; in the output followers alone it
is 5.54 ns, and in the stage 3 feedback pair alone 6.57 ns. The channel alone
settles from below (-3.2 mV at 2 ns) and the thermal bump (+4 to +5 mV
near 4 ns) adds to it.
