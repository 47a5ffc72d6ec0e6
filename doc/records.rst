Model records
=============

Records too long for the sign-off runs are made with the channel's Verilog-A
model. The model bench fits it to block runs of the transistor channel at a
corner and writes the fitted card into its run folder; the record decks run
that card in the photodiode fixture and the 100 ohm load of the channel
benches. The model carries the core and post amplifier poles, a smooth limit
of the output near 339 mV, and the offset loop as one integrator. It carries
no other limit, so it cannot show a stage ahead of the output running out of
swing.

Every figure below comes from one run of each make target at commit 406154f.
The model is the one of commit 11af1ad, fitted at the typical corner with
0.8 nH, and every record uses the wire of that fit. The transistor runs use
the extracted TIA pair with every other block from its schematic.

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
1                  3.548        71.00     0            499         8.86           3.612       -1.79
1.78               6.309        71.00     0.00         499         8.86
3.16               11.22        71.00     0.00         499         8.86
5.62               19.95        71.00     0.00         499         8.86
10                 35.48        71.00     0.00         499         8.86
17.8               63.08        71.00     0.00         500         8.88
31.6               112.1        70.99     -0.01        500         8.90
50                 175.9        70.93     -0.07        500         8.95           178.5       -1.47
56.2               196.6        70.87     -0.13        500         8.99
100                300.8        69.57     -1.43        505         9.75
178                336.0        65.53     -5.47        516         11.35
316                339.0        60.61     -10.39       526         13.13
562                339.2        55.61     -15.39       534         15.37
1000               339.2        50.61     -20.39       540         18.58          338.9       +0.10
=================  ===========  ========  ===========  ==========  =============  ==========  =========

The error is the model's level against the transistors'. At the three
checked points the runs compare as follows:

================================  =========  ===========  =========  ===========  =========  ===========
Figure                            1 uA                    50 uA                   1 mA
--------------------------------  ----------------------  ----------------------  ----------------------
\                                 Model      Transistors  Model      Transistors  Model      Transistors
================================  =========  ===========  =========  ===========  =========  ===========
level (mV)                        3.548      3.612        175.9      178.5        339.2      338.9
peak (mV)                         3.608      3.621        178.6      179.2        339.2      349.0
compression (dB)                  0          0            -0.07      -0.10        -20.39     -20.55
width at half peak (ps)           499        500          500        500          540        638
settling to 2% of the peak (ns)   0.07       0.08         0.07       0.07         1.15       0.28
settling to 1% of the peak (ns)   8.86       19.33        8.95       19.36        18.58      28.25
================================  =========  ===========  =========  ===========  =========  ===========

.. figure:: linearity.png

   Gain, width at half peak and settling against photocurrent (``make
   linearity`` at commit 406154f; model of commit 11af1ad fitted at tt with
   0.8 nH, transistors with the extracted TIA pair and the other blocks from
   their schematics).

The model compresses by 1.4 dB at 100 uA and holds its output limit from
about 300 uA, so from there on the level stays at 339 mV and the gain falls
by 20 dB a decade. Where model and transistors disagree:

- In the linear range the model is 1.8% (0.16 dB) low at 1 uA and 1.5% low
  at 50 uA.
- At 1 mA the levels agree within 0.1%, because both sit at the output
  limit, but the transistors peak 3% above it (349.0 against 339.2 mV) and
  let go late. Their width at half peak is 638 ps against 540 ps on the
  model, so the pulse is stretched by about 100 ps more than the model
  shows. The model releases at once and rebounds by about 6% of its peak,
  which keeps it outside 2% for 1.15 ns against 0.28 ns on the transistors.
  The stretching comes from a stage ahead of the output that runs out of
  swing, which the model does not carry; we did not trace which stage it is.
- Settling to 1% takes about twice as long on the transistors (19.3 ns
  against 8.9 ns at 1 and 50 uA, 28.3 ns against 18.6 ns at 1 mA). After a
  500 ps pulse both undershoot by about 1.1% of the peak (read from the
  same waveforms), just past the 1% band, and the transistors' undershoot
  peaks later (11 ns after the pulse's end against 4 ns on the model), so
  this figure measures the offset loop's recovery rather than the pulse's
  fall. Settling to 2% agrees within 10 ps below 1 mA.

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
first level (mV)           172.0         172.0
last level (mV)            172.0         158.8
baseline shift (mV)        -0.000006     -14.43
droop (%)                  0.0001        7.69
tilt (%)                   4.06          4.19
undershoot (mV)            -7.88         -21.91
=========================  ============  =============

.. figure:: pulse_train.png

   First and last pulse of each train, and the baseline and level of every
   pulse (``make pulse-train`` at commit 406154f; model of commit 11af1ad
   fitted at tt with 0.8 nH).

At 1 MHz the offset loop recovers completely between pulses. The baseline
shift and the droop are at the level of the simulator's step-size noise.
What the loop does show is within each pulse: a tilt of 4.1% over 2 ns and
an undershoot of 7.9 mV (4.6% of the level) after every pulse, which decays
with the loop's time constant of about 40 ns.

In the 50 MHz burst the loop removes the mean photocurrent. The baseline
falls by 14.4 mV within about ten pulses (200 ns) and stays there, and the
level against the quiet baseline droops by 7.7%. Against its own baseline
the last pulse is 173.2 mV, so a threshold that follows the baseline would
see no droop. A receiver that expects bursts at this duty cycle must
allow for the shift in its threshold.

What was not run
----------------

- The trains were run on the model only. The model's offset loop was
  compared with the transistors only through the settling of single pulses
  above, where its undershoot peaks earlier.
- Every record is at the typical corner with 0.8 nH. No other corner or
  wire length was run.
- The model's input noise source acts in ``.noise`` only, so every record
  is noiseless.

Commands
--------

Both targets need the setup, the layout and the compiled model (``make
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

``signoff sim`` takes ``ipk`` through ``--at`` as it takes ``lbw``. It keeps
the deck's own ``.param ipk=50u`` and sets the value again after the deck,
where the last definition wins; the 1 uA run gives 3.61 mV, as it should.
