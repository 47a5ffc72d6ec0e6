Recovery in hold, attempt 3: larger devices in stages 2 and 3
=============================================================

Circuit: as attempt 2, with the stage 2 pair (xq2p, xq2n) at Nx=10 in
place of Nx=7 as well.

Run: ``signoff sim signoff/colbond.toml hold --corner tt``.

==========  ================  ========================  =========
Corner      recovery_hold_ns  tail_hold_mv (from 2 ns)  Limit
==========  ================  ========================  =========
tt          5.88              3.85                      2 ns
==========  ================  ========================  =========

None of the three attempts was kept. With the integrator switches later
widened to 3 um against the offset loop's hump, the sign-off run of commit
6cdc690 gives 0.30 to 5.96 ns over the five corners (5.96 ns at ff_cold).
