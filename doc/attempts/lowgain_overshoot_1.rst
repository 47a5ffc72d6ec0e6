Low-gain overshoot, attempt 1: as built
=======================================

Circuit: the low-gain pair of post amplifier stage 2 (xq2lp, xq2ln, Nx=2)
behind 900 ohm base resistors, with 2 fF (xcb2l) across its bases, and
1 mA sinks of w=50u, l=0.5u on each emitter (commit 3fc4df6).

Run: ``signoff sim signoff/colbond.toml pulse --corner ff_cold --at
lowgain=1 --at ipk=200u`` on the schematic blocks with the extracted TIA
pair.

==========  ========  ==========================
Wire        Result    Limit
==========  ========  ==========================
0.72 nH     8.7%      at most 10%
0.8 nH      10.8%     at most 10%
0.88 nH     12.9%     at most 10%
==========  ========  ==========================

The TIA output alone overshoots 9.2% at 10 uA and 16.1% at 200 uA at
ff_cold with 0.88 nH. ``signoff run --release`` of commit 4e07be8 gives
12.80% at ff_cold with 0.88 nH.
