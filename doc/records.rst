Model records
=============

Records too long for the sign-off runs are made with the channel's Verilog-A
model. The model bench fits it to block runs of the transistor channel at a
corner and writes the fitted card into its run folder; the record decks run
that card in the photodiode fixture and the 100 ohm load of the channel
benches. The model carries the core with its two gain steps below 1 GHz and
its poles, a limit of the core output (280 mV in the fit used here), an input
junction that takes the photocurrent once the core limits, the post
amplifier poles, a limit of the output near 344 mV, and the offset loop as
one integrator. Half of the loop's correction goes to IN and half to the
dummy, and the integrator stops just past the end of the correction range
(122 uA).

Every figure below comes from one run of each make target at commit 98c25a1.
The model is the one of commit 23d43ab, fitted by the model bench of that
commit at the typical corner with 0.8 nH, and every record uses the wire of
that fit. The transistor runs use the extracted TIA pair with every other
block from its schematic.

Linearity
---------

``make linearity`` applies one photocurrent pulse through the photodiode
model, 500 ps at half height with 20 ps edges, at 14 amplitudes from 1 uA
to 1 mA (13 log spaced, and 50 uA). The transistors are run at 1 uA, 50 uA
and 1 mA by the ``linearity_check`` design bench. The figures are defined as
follows:

- The baseline is the mean over the 200 ps before the pulse, and the level
  the mean over its last 150 ps, less the baseline.
- The gain is the level over the photocurrent, and the compression is the
  gain less the gain at 1 uA of the same netlist.
- The width is taken at half of the peak excursion.
- Settling is the time from the pulse's end (half height of the falling
  edge) after which the output stays within 1% of the peak of the baseline.

=================  ===========  ========  ===========  ==========  =============  ==========  =========
Photocurrent (uA)  Level (mV)   Gain      Compression  Width (ps)  Settling (ns)  Transistor  Error (%)
                                (dBohm)   (dB)                                    level (mV)
=================  ===========  ========  ===========  ==========  =============  ==========  =========
1                  3.544        70.99     0            499         10.33          3.612       -1.89
1.78               6.302        70.99     0.00         499         10.33
3.16               11.21        70.99     0.00         499         10.33
5.62               19.93        70.99     0.00         499         10.33
10                 35.44        70.99     0.00         499         10.33
17.8               63.01        70.99     0.00         499         10.35
31.6               111.8        70.97     -0.02        500         10.37
50                 174.8        70.87     -0.12        500         10.45          178.5       -2.10
56.2               194.9        70.80     -0.19        500         10.50
100                296.6        69.44     -1.55        505         11.34
178                338.3        65.59     -5.41        515         13.25
316                343.6        60.72     -10.27       525         15.47
562                344.1        55.73     -15.26       534         17.87
1000               344.1        50.73     -20.26       589         23.49          338.9       +1.53
=================  ===========  ========  ===========  ==========  =============  ==========  =========

The error is the model's level against the transistors'. At the three
checked points the runs compare as follows:

================================  =========  ===========  =========  ===========  =========  ===========
Figure                            1 uA                    50 uA                   1 mA
--------------------------------  ----------------------  ----------------------  ----------------------
\                                 Model      Transistors  Model      Transistors  Model      Transistors
================================  =========  ===========  =========  ===========  =========  ===========
level (mV)                        3.544      3.612        174.8      178.5        344.1      338.9
peak (mV)                         3.607      3.621        177.5      179.2        344.1      349.0
compression (dB)                  0          0            -0.12      -0.10        -20.26     -20.55
width at half peak (ps)           499        500          500        500          589        638
settling to 2% of the peak (ns)   0.07       0.08         0.07       0.07         13.86      0.28
settling to 1% of the peak (ns)   10.33      19.33        10.45      19.36        23.49      28.25
================================  =========  ===========  =========  ===========  =========  ===========

.. figure:: linearity.png

   Gain, width at half peak and settling against photocurrent (``make
   linearity`` at commit 98c25a1; model of commit 23d43ab fitted at tt with
   0.8 nH, transistors with the extracted TIA pair and the other blocks from
   their schematics).

The model compresses by 1.5 dB at 100 uA and holds its output limit from
about 300 uA, so from there on the level stays at 344 mV and the gain falls
by 20 dB a decade. The transistors agree at 1 mA within 0.3 dB of
compression. The model bench of the same make run compares settled pulse
levels between the checked points: the model is 2.1% low at 50 uA, 5.4% low
at 100 uA, 3.6% high at 300 uA and 4.0% high at 500 uA, so its knee is
somewhat softer than the transistors'. Where model and transistors disagree:

- In the linear range the model is 1.9% (0.16 dB) low at 1 uA and 2.1% low
  at 50 uA.
- At 1 mA the model's level is 1.5% above the transistors' (344.1 against
  338.9 mV). The transistors peak 3% above their level (349.0 mV) and the
  model does not peak at all.
- The 1 mA pulse is now stretched on the model as on the transistors, by
  89 ps against 138 ps at half peak (589 against 638 ps). The stretch comes
  from the core running out of swing, which the model now carries in its
  core limit and input junction. It shows about two thirds of it.
- After the 1 mA pulse the model undershoots by 12.1 mV (3.5% of its peak)
  5.3 ns after the pulse's end, which keeps it outside 2% for 13.9 ns. The
  transistors undershoot by 46 mV (13% of the peak) 0.18 ns after the end,
  are back within 2% after 0.28 ns, and then undershoot by only 4.3 mV
  (1.2%) at 15 ns (undershoots read from the same waveforms). The model
  therefore puts a slow undershoot, three times too large, where the
  transistors have a fast one. We did not trace which state of the model
  carries it.
- Settling to 1% takes about twice as long on the transistors at 1 and
  50 uA (19.3 ns against 10.3 ns). After a 500 ps pulse both undershoot by
  about 1.1 to 1.2% of the peak (read from the same waveforms), just past
  the 1% band, and the transistors' undershoot peaks later (11 ns after the
  pulse's end against 4.0 ns on the model), so this figure measures the
  offset loop's recovery rather than the pulse's fall. Settling to 2% agrees
  within 10 ps below 1 mA.

Pulse trains
------------

``make pulse-train`` runs the model under two trains of 50 uA pulses, 2 ns
at half height with 20 ps edges. The first is a scanning lidar's train, 20
pulses at 1 MHz. The second is a burst of 32 pulses at 50 MHz, a 10% duty
cycle that loads the offset loop. Each pulse's level is taken against the
quiet baseline before the first pulse, which is what a fixed threshold
sees:

- The baseline shift is the baseline before a pulse (mean over 200 ps) that
  lies farthest from the quiet one.
- The droop is the largest fall of a pulse's level (mean over its last
  150 ps) below the first pulse's, in % of it.
- The tilt is the largest fall within a pulse from its peak to its level,
  in % of the peak.
- The undershoot is the lowest output after the first pulse, against the
  quiet baseline.

=========================  ============  =============
Figure                     1 MHz train   50 MHz burst
=========================  ============  =============
pulses                     20            32
first level (mV)           170.9         170.9
last level (mV)            170.9         158.2
baseline shift (mV)        0.0000004     -14.12
droop (%)                  0.0001        7.43
tilt (%)                   4.08          4.25
undershoot (mV)            -8.46         -21.99
=========================  ============  =============

.. figure:: pulse_train.png

   First and last pulse of each train, and the baseline and level of every
   pulse (``make pulse-train`` at commit 98c25a1; model of commit 23d43ab
   fitted at tt with 0.8 nH).

At 1 MHz the offset loop recovers completely between pulses. The baseline
shift and the droop are at the level of the simulator's step-size noise.
What the loop does show is within each pulse: a tilt of 4.1% over 2 ns and
an undershoot of 8.5 mV (5.0% of the level) after every pulse, which decays
with the loop's time constant of about 40 ns.

In the 50 MHz burst the loop removes the mean photocurrent. The baseline
falls by 14.1 mV, most of it within five pulses (100 ns), and stays there,
and the level against the quiet baseline droops by 7.4%. Against its own
baseline the last pulse is 172.3 mV, so a threshold that follows the
baseline would see no droop. A receiver that expects bursts at this duty
cycle must allow for the shift in its threshold.

Overload
--------

``make overload`` holds 1 mA of DC photocurrent through the photodiode
model, with 10 ns edges, and then releases it. The model holds it for 50 us
and the transistors, in the ``overload_check`` design bench, for 5 us. The
baseline is the mean output over 200 ns that ends 100 ns before the
overload, and the level the mean over the same window before the release.
The recovery time runs from the release (half height of the falling edge)
until the differential output stays within 10 mV of the baseline. The
lowest output and the time below -300 mV are read from the same waveforms.

================================  ===========  ===========
Figure                            Model        Transistors
================================  ===========  ===========
overload held (us)                50           5
level during the overload (mV)    344.1        340.7
lowest output after release (mV)  -335.6       -339.8
below -300 mV until (ns)          85           246
recovery to within 10 mV (ns)     268.9        371.3
================================  ===========  ===========

.. figure:: overload.png

   Output against its baseline around the release, in full and within
   50 mV, with the 10 mV band (``make overload`` at commit 98c25a1; model of
   commit 23d43ab fitted at tt with 0.8 nH and held 50 us, transistors with
   the extracted TIA pair and the other blocks from their schematics, held
   5 us).

Both show the overload the same way. While the photocurrent lasts, the
offset loop drives its correction to the end of its range and the output
sits at its limit. At the release the correction has no photocurrent left
to cancel, so the output swings to the opposite limit and stays near it
until the integrator has unwound.

The model recovers 102 ns (28%) sooner than the transistors, 268.9 ns
against 371.3 ns. The shape differs more than the time. The transistors
stay below -300 mV for 246 ns and then return to within 10 mV in 125 ns,
while the model leaves -300 mV after 85 ns and takes 184 ns more to return.
The model's integrator is stopped just past the end of the correction
range. The transistors' loop is held longer at the opposite limit, and we
did not trace which of its nodes holds it. A
receiver that must see returns soon after a 1 mA overload should take the
transistors' figure, about 0.37 us at tt with 0.8 nH.

What was not run
----------------

- The trains were run on the model only. The model's offset loop was
  compared with the transistors through the settling of single pulses and
  the overload recovery above.
- The transistors held the overload for 5 us and the model for 50 us. Both
  are more than a hundred time constants of the offset loop, but a slower
  effect of a longer overload on the transistors (such as heating) is not
  covered.
- Every record is at the typical corner with 0.8 nH. No other corner or
  wire length was run.
- The model's input noise source acts in ``.noise`` only, so every record
  is noiseless.

Commands
--------

Every target needs the setup, the layout and the compiled model (``make
setup layout model``). They write ``build/records/.spiceinit``, which loads
the compiled model for ngspice outside signoff, and run:

``make linearity``

- ``signoff sim signoff/colbond.toml model --corner tt --at lbw=0.8n -j 2
  --out build/records/model``
- ``signoff sim signoff/colbond.toml linearity_check --corner tt --at
  ipk=1u,50u,1m -j 2 --out build/records/check``
- ``doc/plots/linearity.py``, which runs the model deck at each amplitude in
  ``build/records/linearity``, prints the figures and draws
  ``doc/linearity.png``

``make pulse-train``

- the same model bench run
- ``doc/plots/pulse_train.py``, which runs the two train decks in
  ``build/records/pulse_train``, prints the figures and draws
  ``doc/pulse_train.png``

``make overload``

- the same model bench run
- ``signoff sim signoff/colbond.toml overload_check --corner tt -j 2 --out
  build/records/overload_check``
- ``doc/plots/overload.py``, which runs the model deck in
  ``build/records/overload``, prints the figures and draws
  ``doc/overload.png``

The three targets were run as one ``make linearity pulse-train overload``,
which runs the model bench once. The transistor overload run starts from a
plain operating point, which converged at tt with dynamic gmin stepping, so
it needs no supply ramp.

``signoff sim`` takes ``ipk`` through ``--at`` as it takes ``lbw``. It keeps
the deck's own ``.param ipk=50u`` and sets the value again after the deck,
where the last definition wins; the 1 uA run gives 3.61 mV, as it should.
