Overshoot with every block drawn, attempt 1: a smaller stage 2 emitter capacitor
================================================================================

With every block extracted, the overshoot on a 50 uA pulse at ff_cold with
0.88 nH is 10.78% (``signoff run --release`` of commit 3e6764e), against
8.37% with the TIA pair alone drawn (commit 4e07be8). The drawn post
amplifier carries 9 to 11 fF on its follower outputs d1 and d2 and 9 fF on
n2, where the schematic had estimates of 2 fF on n1, n2 and the outputs
and none on d1 and d2.

Circuit: the stage 2 emitter capacitor xce2, whose zero sets the ff_cold
peaking, made smaller in the schematic and in the extracted netlist alike
(not yet drawn).

Run: ``signoff sim signoff/colbond.toml pulse ac --corner ff_cold,ss_hot
--at lbw=0.72n,0.88n --at lowgain=0`` on a copy of commit 3e6764e with
every block extracted.

==========  ==========================  =====================  =========
xce2        Overshoot, ff_cold 0.88 nH  Bandwidth, ss_hot      Peaking
==========  ==========================  =====================  =========
110 fF      10.78%                      7.41 GHz (0.72 nH)     0.47 dB
80 fF       10.28%                      7.21 GHz               0.38 dB
65 fF       10.10%                      7.13 GHz               0.34 dB
==========  ==========================  =====================  =========

The peaking falls with the capacitor but the overshoot hardly does, so the
ringing does not come from the stage 2 zero. Not kept. The next attempts
are a drawing with less capacitance on d1 and d2 (the followers' resistor
sinks and the feedback pair bases), and a look at the ladder's damping with
the drawn post amplifier's input.
