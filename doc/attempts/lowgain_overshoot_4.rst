Low-gain overshoot, attempt 4: a stronger TIA follower in low gain
==================================================================

Circuit: a second follower sink on each core of the TIA pair, 283 ohm of
rppd (xr2l, xdr2l) from the follower emitter to an HV NMOS switch at the
VSS end (xmk, xdmk, w=20u, l=0.5u, ng=4) that LG turns on. A 200 uA return
takes about a quarter of the follower's 1 mA, so the follower's output
resistance and the core's load pole moved with the pulse. The high-gain
circuit is unchanged but for the switched branch's capacitance on m_e2 and
d_e2.

Runs: ``signoff sim signoff/colbond.toml pulse --corner ff_cold --at
lbw=0.88n --at lowgain=1 --at ipk=200u --schematic`` for the overshoot and
``signoff sim signoff/colbond.toml ac --corner ss_hot --at lbw=0.72n --at
lowgain=1 --schematic`` for the low-gain bandwidth, on every block's
schematic, each candidate below in turn.

=====================================================  ===========  ================
Candidate                                              Overshoot    Low-gain bw
=====================================================  ===========  ================
as built (attempt 3)                                   12.40%       6.66 GHz
850 ohm sink always on (a probe, 6.5 mW more)          10.30%       not run
425 ohm sink always on (a probe)                       8.11%        not run
425 ohm sink behind a w=10u switch                     9.38%        6.06 GHz
283 ohm sink behind a w=20u switch                     7.39%        5.88 GHz
283 ohm and w=20u, without the 2 fF across the
low-gain pair's bases                                  8.97%        6.39 GHz
283 ohm and w=20u with the 2 fF, and the post
amplifier cascodes of hold recovery attempt 4          8.71%        6.54 GHz
=====================================================  ===========  ================

The last row went into the channel (commit fb355e5). The schematic run of
every channel bench at the five corners
(``signoff sim signoff/colbond.toml hold standby post_amp_loop startup
noise pulse ac dc_loop_step --schematic --samples 0``) met every row it
holds: the low-gain overshoot was at most 8.71% and the low-gain bandwidth
at least 6.27 GHz (ss_cold, 0.72 nH).

The full channel run that followed (``signoff run signoff/colbond.toml`` on
commit f111703, every block but the post amplifier extracted) met
lowgain_overshoot (9.14% at ff_cold with 0.88 nH) but missed two rows that
had been met:

- lowgain_offset_on: 17.48 mV 1 us after LOWGAIN rose (ss_hot, sample 15 of
  16, against 5 mV). The branch adds about 2 mA to each follower when
  LOWGAIN rises, which moves tout and tref apart by the mismatch of the two
  followers and their sinks near the follower's high-injection knee.
- model_bw_lowgain: up to 40.5% (ss_cold, 0.88 nH). The model keeps one TIA
  core for both gains, and the core is no longer the same in low gain.

Not kept: the branch went out again in commit e9b98eb, so the row stays
open with attempts 1 to 4 recorded. A fix along these lines would need the
follower current to change only slowly, or a low-gain core fit in the
model, and the offset of the switched followers held under the row.
