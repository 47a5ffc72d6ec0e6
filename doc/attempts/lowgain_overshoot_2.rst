Low-gain overshoot, attempt 2: more filtering at the low-gain bases
===================================================================

Circuit: as attempt 1, with 4 fF in place of 2 fF across the low-gain
pair's bases (xcb2l), so that the base resistors roll off more of the TIA
ringing.

Runs: ``signoff sim signoff/colbond.toml pulse --corner ff_cold --at
lowgain=1 --at ipk=200u`` and ``signoff sim signoff/colbond.toml ac
--corner ss_hot --at lowgain=1``.

=========================================  ========  ==============
Figure                                     Result    Limit
=========================================  ========  ==============
overshoot at 200 uA, ff_cold                8.1%     at most 10%
low-gain bandwidth, ss_hot                  5.5 GHz  at least 6 GHz
=========================================  ========  ==============

The filter takes the bandwidth below its row at ss_hot, so it was not kept.
