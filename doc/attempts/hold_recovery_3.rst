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
widened to 3 um against the offset loop's hump, and the loop sped up in low
gain, ``signoff run --release`` of commit 4e07be8 gives 0.30 ns (ss_hot),
0.57 ns (tt), 3.91 ns (ff_hot), 4.60 ns (ss_cold) and 5.63 ns (ff_cold).
