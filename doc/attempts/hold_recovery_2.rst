Recovery in hold, attempt 2: larger devices in stage 3 and the buffer
=====================================================================

Circuit: as attempt 1, with the post amplifier's stage 3 pair (xq3p,
xq3n) and the output followers (xqp, xqn) at Nx=9 in place of Nx=6, so
that the same power change heats them less.

Run: ``signoff sim signoff/colbond.toml hold --corner tt``.

==========  ================  ========================  =========
Corner      recovery_hold_ns  tail_hold_mv (from 2 ns)  Limit
==========  ================  ========================  =========
tt          6.36              4.15                      2 ns
==========  ================  ========================  =========

The gain in recovery was 0.14 ns, for more capacitance on stage 2's
outputs, so it was not kept.
