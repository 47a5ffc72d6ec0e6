Low-gain overshoot, attempt 3: narrower low-gain sinks
======================================================

Circuit: as attempt 1, with narrower sinks under the low-gain pair's
emitters, so that their drain capacitance makes a weaker emitter zero.

Run: ``signoff sim signoff/colbond.toml pulse --corner ff_cold,ss_cold
--at lowgain=1 --at ipk=200u``.

===========================================  =========  ==============
Figure                                       Result     Limit
===========================================  =========  ==============
overshoot at 200 uA, ff_cold                 10.6%      at most 10%
Vce of the low-gain pair at 200 uA, ss_cold  1.986 V    at most 2.0 V
===========================================  =========  ==============

The overshoot stays above its row and the pair comes within 14 mV of the
Vce limit, so it was not kept.
