Colbond receive channel
=======================

Colbond is a transimpedance receive channel for lidar and time-of-flight
sensor chips in IHP SG13G2. It takes the photocurrent of a photodiode on a
separate die, bonded to its input, and drives a 100 ohm differential load
with about 71 dBohm of transimpedance, flat to beyond 7.3 GHz at every
corner (see the electrical characteristics, which name the runs).

The bond wire is part of the input network. The photodiode and its pad
(C1), the wire inductance L_BW, the far pad with the TIA input capacitance
C_IN, and the TIA input resistance R_IN = R_F/(1 + A) form a third-order
ladder whose values are chosen for a maximally flat response, so the wire
extends the bandwidth instead of making it peak. The channel is rated for
the photodiode and wire given under operating conditions. Another
photodiode capacitance or wire length moves the ladder away from its flat
point, and the transimpedance plots show by how much over the rated range.

Block diagram
-------------

::

   photodiode die                                    +-----------+   +------------+
   Ipd -> C_PD + pad -> L_BW -> pad -> IN -> TIA --> |           |-->|            |--> OUTP
                                                     | post_amp  |   | out_buffer |      100 ohm
                                 dummy TIA --------> |           |-->|            |--> OUTN
                                    ^                +-----------+   +------------+
                                    |  correction currents at IN and dummy input |
                                    +------------ offset loop <-------------------+
   IREF -> bias -> VTIA, VCAS, VBN

The shunt-feedback TIA is a cascoded common-emitter stage with an emitter
follower and R_F near 550 ohm. A dummy TIA with the same core, drawn beside
it as a matched pair, gives the reference side of the differential signal.
Every block is drawn; the layout section gives their areas.
Three active-feedback gain stages and an emitter-follower buffer follow.
The offset loop senses the output, integrates it and steers a correction
current between IN and the dummy input, so the output offset settles to a
few millivolts and a DC photocurrent is removed below a cut-off near 4 MHz.
The bias block mirrors IREF, biases every stage with PTAT currents and
regulates the TIA supply VTIA on a replica of the core.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Type
     - Description
   * - IN
     - analog input
     - Photocurrent input, bonded to the photodiode. Photocurrent flows into
       IN (photodiode anode on IN, cathode on a positive bias on its own
       die). IN rests near 0.83 V at typical (0.76 to 0.88 V over the
       corners).
   * - OUTP, OUTN
     - analog output
     - Differential output. OUTP - OUTN rises for photocurrent into IN.
       Common mode near 1.24 V at typical (1.06 to 1.45 V over the corners).
       Rated for a 100 ohm differential load with 50 fF on each pin.
   * - IREF
     - analog input
     - Reference current of 100 uA from a bandgap-referenced source, sunk
       by a diode-connected HV NMOS near 0.92 V.
   * - LOWGAIN
     - CMOS input
     - High for a transimpedance about 12 dB lower (see Modes). Pulled down
       inside the channel, so an open pin gives high gain.
   * - HOLD
     - CMOS input
     - High to freeze the offset loop's correction. Pulled down inside.
   * - STANDBY
     - CMOS input
     - High to turn off every current path from VDD. Pulled down inside.
   * - VDD
     - supply
     - 2.5 V.
   * - VSS
     - ground
     - Ground and substrate.

The rest voltages are the operating points of the block runs that the
``model`` bench makes at each corner, in the sign-off run named under the
electrical characteristics.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 2.375
     - 2.625
     - V
   * - Temperature
     - -40
     - 105
     - C
   * - Reference current IREF
     - 100
     - 100
     - uA
   * - Photodiode capacitance C_PD (with 50 fF pads on both sides of the wire)
     - 177
     - 177
     - fF
   * - Bond-wire inductance L_BW (0.8 nH per mm)
     - 0.72
     - 0.88
     - nH
   * - Differential load (50 fF on each output)
     - 100
     - 100
     - ohm
   * - VDD rise time from 0 V
     - 10
     -
     - us
   * - DC photocurrent (ambient light; high gain, see Not met for low gain)
     - 0
     - 75
     - uA

IREF rises with VDD and is present while VDD is up, and STANDBY is low while
VDD rises. A faster supply edge, at power-up or after a dip, VDD without
IREF, or a power-up in standby fails the Vce limits of post amplifier
stage 1.

The five corners of the characteristics are typical (tt, 2.5 V, 27 C), slow
and hot (ss, 2.375 V, 105 C), slow and cold (ss, 2.375 V, -40 C), fast and
cold (ff, 2.625 V, -40 C) and fast and hot (ff, 2.625 V, 105 C). At the slow
corners the kit's resistor, capacitor and HBT models are at their worst-case
sets (wcs), at the fast corners at their best-case sets (bcs). A second
configuration covers four crossings that the ranges allow: slow HBTs with
low-sheet resistors when cold, fast HBTs with high-sheet resistors when hot,
fast and hot at the low supply, and slow and cold at the high supply.

DC photocurrent
~~~~~~~~~~~~~~~

The offset loop removes a DC photocurrent, such as that of ambient light,
by steering more of its correction current to IN. The table gives the
settled output offset and the share of the correction range in use, from
the ``offset`` deck without mismatch (``make dc-range CORNER=...``, the
transistor channel with the extracted TIA pair, circuits of commit 1cf2f70,
0.8 nH). The share rises by about 0.93% per uA, so without mismatch the
range ends near 130 uA; with mismatch it ends sooner.

.. list-table::
   :header-rows: 1

   * - DC photocurrent (uA)
     - Offset tt (mV)
     - Offset ss_cold (mV)
     - Offset ff_hot (mV)
     - Range in use, worst (%)
   * - 0
     - 0.02
     - 0.08
     - 0.19
     - 21.6
   * - 25
     - 0.06
     - 0.12
     - 0.08
     - 2.7
   * - 50
     - 0.11
     - 0.17
     - 0.04
     - 25.9
   * - 75
     - 0.17
     - 0.22
     - 0.17
     - 48.6

Modes
-----

Three pins set the modes that a lidar receiver is run with. Each is a CMOS
input on VDD with its threshold near VDD/2 and a pull-down of a few uA
inside the channel, and each reaches its switches through HV CMOS buffers.
The pins act directly. Nothing is latched, so a pin takes effect at once and
for as long as it is held.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Open pin
     - Function
   * - LOWGAIN
     - high gain
     - Steers the tail current of post amplifier stage 2 to a second pair
       with four times the degeneration, on the same loads. The
       transimpedance falls by about 12 dB, and a 200 uA return comes out
       within 0.5 dB of the small-signal gain. The TIA and its input ladder
       are unchanged, so the bandwidth is kept.
   * - HOLD
     - loop running
     - Steers the offset loop's transconductor into a follower of the
       integrator voltage, so the correction holds its value. A strong
       return then leaves no loop undershoot behind it.
   * - STANDBY
     - channel on
     - Turns off the bias, and with it every tail and sink, the VTIA
       regulator, the follower sinks of the post amplifier and the loop's
       reference divider. The integrator keeps its charge, so the channel
       wakes with its offset correction.

The following rules apply:

- LOWGAIN changes only while HOLD is low, at least 1 us before a listening
  window. A gain change moves the output offset (the offsets ahead of the
  step scale with the gain, those behind it do not), and the running loop
  settles it again within that time.
- HOLD may stay high for a listening window of 10 us or more. The output
  moves by under 1 mV over 10 us, and by under 1 mV when HOLD falls.
- After STANDBY falls, the channel is ready within 1 us. Stage 1 of the post
  amplifier waits for the bias to come back before it conducts, which keeps
  every HBT inside its Vce limits through both transitions of a standby
  entered from a running channel.
- In standby the channel draws its 100 uA reference at the IREF pin and
  about 4.5 uA more from VDD.

The table holds the rows of the modes over the five corners, from the same
sign-off run as the electrical characteristics. The low-gain rows are taken
at the three wire lengths, the offset rows after a LOWGAIN change on 16
fixed-seed mismatch samples, and the others at 0.8 nH.

.. modes: generated by doc/results_table.py

From ``signoff run signoff/colbond.toml`` and ``signoff run signoff/tia_pair.toml`` (clean-clone .ci/run of commit 8cc6b1a, signoff run, 2026-12-21), with the columns of the electrical characteristics.

.. list-table:: Characteristics of the modes
   :header-rows: 1
   :widths: 14 40 14 6 8 8 8 10

   * - Row
     - Parameter
     - Limit
     - Unit
     - Min
     - Typ
     - Max
     - Source
   * - model_bw_lowgain
     - Bandwidth of the model in low gain against the transistors at the same corner
     - at most 10
     - %
     - 0.2666
     - 0.3894
     - 1.481
     - model
   * - model_pulse200_lowgain
     - Settled output of the model for a 200 uA pulse in low gain against the transistors, in %
     - at least -10 and at most 10
     - %
     - -2.965
     - -2.18
     - -2.032
     - model
   * - lowgain_step
     - Transimpedance at 100 MHz in high gain less that in low gain
     - at least 10.5 and at most 13.5
     - dB
     - 11.64
     - 12.33
     - 12.69
     - layout
   * - lowgain_bw
     - Upper -3 dB bandwidth in low gain
     - at least 6
     - GHz
     - 6.527
     - 9.366
     - 12.82
     - layout
   * - lowgain_peaking
     - Peaking above the 100 MHz transimpedance in low gain
     - at most 1
     - dB
     - 0.001838
     - 0.006475
     - 0.3257
     - layout
   * - lowgain_overshoot
     - Overshoot on a 200 uA, 500 ps photocurrent pulse in low gain
     - at most 10
     - %
     - 0.2608
     - 3.435
     - 12.88
     - layout
   * - lowgain_vce_max
     - Highest collector-emitter voltage of any npn13G2 on a 200 uA pulse in low gain
     - at most 2
     - V
     - 1.628
     - 1.791
     - 1.932
     - layout
   * - lowgain_vce_highz
     - Highest collector-emitter voltage of an npn13G2 whose base is not driven from below 1 kohm, on a 200 uA pulse in low gain
     - at most 1.6
     - V
     - 1.109
     - 1.121
     - 1.132
     - layout
   * - lowgain_base_drive
     - Resistance that drives each base of the post amplifier's low-gain pair, at 10 MHz in low gain with no photocurrent
     - at most 1000
     - ohm
     - 581.2
     - 648.4
     - 719.2
     - layout
   * - lowgain_linearity
     - Gain for a 200 uA pulse against the gain for a 20 uA pulse, in low gain
     - at least -0.5 and at most 0.5
     - dB
     - 0.01542
     - 0.1447
     - 0.2397
     - layout
   * - lowgain_noise
     - Input-referred noise current integrated from 10 MHz to 6 GHz in low gain, shown only
     - shown only
     - uA
     - 1.287
     - 1.441
     - 1.593
     - layout
   * - lowgain_offset_on
     - Differential output offset 1 us after LOWGAIN rises, with mismatch
     - at most 5
     - mV
     - 0.03226
     - 1.302
     - 2.459
     - layout
   * - lowgain_offset_off
     - Differential output offset 1 us after LOWGAIN falls, with mismatch
     - at most 5
     - mV
     - 0.01456
     - 1.081
     - 1.231
     - layout
   * - hold_shift
     - Largest output shift over 10 us of HOLD
     - at most 5
     - mV
     - 0.2715
     - 0.4292
     - 0.6518
     - layout
   * - hold_shift_tt
     - Largest output shift over 10 us of HOLD, typical corner
     - at most 5
     - mV
     - 0.4292
     - 0.4292
     - 0.4292
     - layout
   * - hold_release
     - Largest output deviation in the 500 ns after HOLD falls, with a 1 mA, 500 ps return inside a 2 us HOLD window
     - at most 3.6
     - mV
     - 0.3017
     - 0.3989
     - 0.4837
     - layout
   * - hold_recovery
     - Time after a 1 mA, 500 ps return with HOLD high until the output stays within 3.6 mV of its level before
     - at most 2
     - ns
     - 0.3075
     - 0.4595
     - 4.936
     - layout
   * - run_recovery
     - Time after a 1 mA, 500 ps return with HOLD low until the output stays within 3.6 mV of its level before, shown only
     - shown only
     - ns
     - 0.3072
     - 30.4
     - 31.02
     - layout
   * - hold_train_drift
     - Largest baseline drift over 20 periods of HOLD at 1 MHz (200 ns each) through 50 uA returns, shown only
     - shown only
     - mV
     - 6.215e-08
     - 6.215e-08
     - 6.215e-08
     - layout
   * - standby_power
     - Supply power over the last 2 us of 10 us of standby, with the 100 uA reference sourced from the supply
     - at most 1
     - mW
     - 0.2454
     - 0.2597
     - 0.2745
     - layout
   * - wake
     - STANDBY low to both outputs and their difference within 5 mV of their levels before standby
     - at most 1
     - us
     - 0.6425
     - 0.6608
     - 0.7393
     - layout
   * - wake_pulse
     - A 50 uA pulse 1 us after wake-up against the same pulse before standby
     - at least -2 and at most 2
     - %
     - -0.001471
     - -0.0003893
     - -0.0001085
     - layout
   * - standby_vce_max
     - Highest collector-emitter voltage of any npn13G2 before, in and after 10 us of standby
     - at most 2
     - V
     - 1.531
     - 1.701
     - 1.841
     - layout
   * - standby_vce_highz
     - Highest collector-emitter voltage of an npn13G2 while its base is not driven from below 1 kohm, before, in and after 10 us of standby
     - at most 1.6
     - V
     - 1.34
     - 1.449
     - 1.56
     - layout
   * - power_modes
     - Power from the supply after start-up, with the mode pins low
     - at most 66
     - mW
     - 65.29
     - 65.29
     - 65.29
     - layout
   * - open_pins
     - Settled differential output for a 50 uA pulse with LOWGAIN, HOLD and STANDBY left open
     - at least 99.8
     - mV
     - 152
     - 177.3
     - 192.9
     - layout
   * - open_pins_state
     - Highest buffered level of the three open pins inside the channel, a tenth of VDD at most
     - at most 250
     - mV
     - 0.01513
     - 0.02497
     - 0.03382
     - layout

.. end of modes

.. image:: zt_gains.png

.. image:: modes.png

Electrical characteristics
--------------------------

Minimum, typical and maximum are taken over the five corners and the bond
wire at 0.72, 0.8 and 0.88 nH. The offset figures hold 16 fixed-seed mismatch
samples at every corner. The Source column says where each figure comes
from: "layout" is the transistor-level channel with every block simulated
from its extracted layout (capacitance only) and estimated loads on the nets
between the blocks, or a drawn block on its own, and "model" is the
Verilog-A model fitted at that corner.

.. characteristics: generated by doc/results_table.py

From ``signoff run signoff/colbond.toml`` and ``signoff run signoff/tia_pair.toml`` (clean-clone .ci/run of commit 8cc6b1a, signoff run, 2026-12-21).

Minimum and maximum are taken over the corners tt, ss_hot, ss_cold, ff_cold
and ff_hot and over the bond-wire lengths of each row. Typical is the tt value
with 0.8 nH, or the worst tt value where a row has no 0.8 nH run. Rows marked
"model" come from the model bench, which fits the Verilog-A model at each
corner and compares it with the transistors. Rows marked "layout" come from
``signoff/colbond.toml``, which extracts every cell from its layout. Rows
marked "layout" come from ``signoff/tia_pair.toml``, which extracts every cell
from its layout.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 14 40 14 6 8 8 8 10

   * - Row
     - Parameter
     - Limit
     - Unit
     - Min
     - Typ
     - Max
     - Source
   * - function_tt
     - Settled differential output for a 50 uA photocurrent pulse, typical corner
     - at least 99.8
     - mV
     - 177.1
     - 177.1
     - 177.1
     - layout
   * - function
     - Settled differential output for a 50 uA photocurrent pulse
     - at least 99.8
     - mV
     - 152
     - 177.1
     - 192.8
     - layout
   * - zt
     - Differential transimpedance at 100 MHz
     - at least 66
     - dBohm
     - 69.75
     - 71.12
     - 71.88
     - layout
   * - bw
     - Upper -3 dB bandwidth over the bond-wire spread
     - at least 6
     - GHz
     - 7.323
     - 10.72
     - 14.17
     - layout
   * - bw_stretch
     - Upper -3 dB bandwidth, stretch goal
     - at least 8
     - GHz
     - 7.323
     - 10.72
     - 14.17
     - layout
   * - peaking
     - Peaking above the 100 MHz transimpedance over the bond-wire spread
     - at most 1
     - dB
     - 0.08514
     - 0.1347
     - 0.4474
     - layout
   * - low_cutoff
     - Lower -3 dB frequency set by the offset loop, shown only
     - shown only
     - MHz
     - 2.348
     - 3.797
     - 5.528
     - layout
   * - noise
     - Input-referred noise current from .noise, integrated from 10 MHz to 6 GHz
     - at most 2
     - uA
     - 0.8877
     - 1.011
     - 1.157
     - layout
   * - overshoot
     - Overshoot on a 50 uA, 500 ps photocurrent pulse with 20 ps edges
     - at most 10
     - %
     - 0.2077
     - 2.659
     - 10.67
     - layout
   * - offset
     - Differential output offset after the offset loop settles, untrimmed, with mismatch
     - at most 5
     - mV
     - 0.01456
     - 1.081
     - 1.231
     - layout
   * - vce_max
     - Highest collector-emitter voltage of any npn13G2
     - at most 2
     - V
     - 1.53
     - 1.7
     - 1.841
     - layout
   * - vce_highz
     - Highest collector-emitter voltage of an npn13G2 whose base is driven from above 1 kohm
     - at most 1.6
     - V
     - 1.109
     - 1.121
     - 1.132
     - layout
   * - tia_pm
     - Phase margin of the TIA feedback loop with the photodiode and bond wire attached
     - at least 45
     - deg
     - 50.52
     - 52.42
     - 55.21
     - layout
   * - dc_loop_pm
     - Phase margin of the offset loop
     - at least 60
     - deg
     - 83.57
     - 84.58
     - 85.87
     - layout
   * - startup
     - Settling of supply current and differential output after the supply ramp
     - at most 5
     - us
     - 0.2124
     - 0.2396
     - 0.5295
     - layout
   * - power
     - Power from the supply after start-up
     - at most 80
     - mW
     - 65.29
     - 65.29
     - 65.29
     - layout
   * - model_bw
     - Bandwidth of the Verilog-A model against the transistors at the same corner
     - at most 10
     - %
     - 0.1662
     - 0.3767
     - 0.8875
     - model
   * - startup_function
     - Differential output for a 50 uA pulse applied in the start-up run, after the supply ramp
     - at least 99.8
     - mV
     - 152
     - 177.1
     - 192.8
     - layout
   * - linearity
     - Gain for a 50 uA pulse against the gain for a 5 uA pulse
     - at least -0.5 and at most 0.5
     - dB
     - -0.04918
     - 0.13
     - 0.2992
     - layout
   * - vtia_pm
     - Phase margin of the VTIA regulator, with its core replica and both TIA cores as load
     - at least 45
     - deg
     - 72.85
     - 75.93
     - 81.65
     - layout
   * - post_amp_margin
     - Least distance from -1 of the loop gain of any active-feedback stage of the post amplifier
     - at least 0.76
     -
     - 0.9208
     - 0.9226
     - 0.9274
     - layout
   * - dc_loop_cutoff
     - Low cut-off of the offset loop, 1/(2 pi tau) of the output decay after a 5 uA step of DC photocurrent
     - at least 2.5 and at most 10
     - MHz
     - 2.831
     - 4.756
     - 7.156
     - layout
   * - dc_loop_undershoot
     - Undershoot past the final value after a 5 uA step of DC photocurrent, in % of the step
     - at most 8.7
     - %
     - 1.744e-07
     - 0.0005086
     - 0.02045
     - layout
   * - model_zt_tt
     - Differential transimpedance of the fitted Verilog-A model at 100 MHz, typical corner
     - at least 66
     - dBohm
     - 71.16
     - 71.16
     - 71.16
     - model
   * - model_zt
     - Differential transimpedance of the fitted Verilog-A model at 100 MHz
     - at least 66
     - dBohm
     - 69.87
     - 71.16
     - 71.98
     - model
   * - model_pulse50
     - Settled output of the model for a 50 uA pulse against the transistors, in %
     - at least -10 and at most 10
     - %
     - -2.483
     - -1.707
     - -0.4769
     - model
   * - model_pulse100
     - Settled output of the model for a 100 uA pulse, which its limits are not fitted to, against the transistors, in %
     - at least -10 and at most 10
     - %
     - -6.991
     - -5.772
     - -2.176
     - model
   * - model_pulse300
     - Settled output of the model for a 300 uA pulse, which its limits are not fitted to, against the transistors, in %
     - at least -10 and at most 10
     - %
     - 2.249
     - 3.491
     - 4.708
     - model
   * - model_fl
     - Low cut-off of the model in the photodiode fixture against the transistors', in %
     - at least -10 and at most 10
     - %
     - 3.87
     - 4.603
     - 5.847
     - model
   * - model_pulse500
     - Settled output of the model for a 500 uA pulse, in compression, against the transistors, in %
     - at least -10 and at most 10
     - %
     - 2.723
     - 4.038
     - 5.394
     - model
   * - model_settle_1ma
     - Settling time of the model to 2% of the peak after a 1 mA, 500 ps pulse over the transistors', in the photodiode fixture
     - at least 0.5 and at most 2
     -
     - 0.6971
     - 1.344
     - 1.618
     - model
   * - model_fit_db
     - Largest magnitude error of the core and post amplifier fits over their bands
     - at most 0.2
     - dB
     - 0.09164
     - 0.1213
     - 0.1919
     - model
   * - model_fit_deg
     - Largest phase error of the core and post amplifier fits over their bands
     - at most 3
     - deg
     - 1.026
     - 1.102
     - 1.279
     - model
   * - model_out_limit
     - Largest error of the output limit fit at the fitted pulse levels
     - at most 3
     - %
     - 0.3257
     - 0.5917
     - 1.048
     - model
   * - model_core_limit
     - Largest error of the core limit fit at the fitted pulse levels
     - at most 5
     - %
     - 1.8
     - 2.222
     - 4.098
     - model
   * - op_base_drive
     - Operating point of the base_drive deck against its settled state after a supply ramp
     - at most 0.1
     - mV
     - 7.489e-05
     - 7.489e-05
     - 0.0004312
     - layout
   * - op_ac
     - Operating point of the ac deck against its settled state after a supply ramp
     - at most 0.1
     - mV
     - 8.327e-05
     - 0.0003712
     - 0.0004862
     - layout
   * - op_ac_lowgain
     - Operating point of the ac deck in low gain against its settled state after a supply ramp
     - at most 0.1
     - mV
     - 0.0001402
     - 0.0003019
     - 0.0003418
     - layout
   * - op_noise
     - Operating point of the noise deck against its settled state after a supply ramp
     - at most 0.1
     - mV
     - 8.327e-05
     - 0.0003712
     - 0.0004862
     - layout
   * - op_tia_loop
     - Operating point of the tia_loop deck against its settled state after a supply ramp
     - at most 0.1
     - mV
     - 8.328e-05
     - 0.0003712
     - 0.0004862
     - layout
   * - op_dc_loop
     - Operating point of the dc_loop deck against its settled state after a supply ramp
     - at most 0.1
     - mV
     - 6.794e-05
     - 0.0003615
     - 0.0004769
     - layout
   * - op_vtia_loop
     - Operating point of the vtia_loop deck against its settled state after a supply ramp
     - at most 0.1
     - mV
     - 7.911e-05
     - 0.0003712
     - 0.0004862
     - layout
   * - op_model
     - Operating points of the model bench's transistor decks against their settled states after a supply ramp
     - at most 0.1
     - mV
     - 8.327e-05
     - 0.000374
     - 0.0004891
     - model
   * - op_post_amp_loop
     - Operating point of the post_amp_loop deck against its settled state after a supply ramp
     - at most 0.1
     - mV
     - 8.483e-05
     - 0.0003711
     - 0.0004861
     - layout
   * - tia_pm
     - Phase margin of the main and dummy TIA loops, with the drawn pair extracted, the photodiode and bond wire attached
     - at least 45
     - deg
     - 52.65
     - 54.68
     - 57.55
     - layout
   * - op_tia_loop
     - Operating point of the tia_loop deck, with the drawn pair extracted, against its settled state after a supply ramp
     - at most 0.1
     - mV
     - 7.149e-05
     - 0.0001891
     - 0.0004093
     - layout

.. end of characteristics

Large signal
~~~~~~~~~~~~

The output limits near 340 mV differential, set by the output followers'
sinks into the 100 ohm load: a 1 mA photocurrent pulse gives 338.9 mV on
the transistors at tt with 0.8 nH, where the model gives 344.1 mV. A 50 uA
pulse comes out at 178.5 mV, 0.1 dB below the small-signal gain, and the
model puts the compression at 1.55 dB for 100 uA. After 5 us of 1 mA DC
photocurrent the output is back within 10 mV of its baseline 371 ns after
release. These figures come from ``make linearity`` and ``make overload``
at commit 98c25a1 (the transistors with the extracted TIA pair, the model as
fitted at tt with 0.8 nH), which the model records give in full.

Layout
------

Each block is drawn with the kit's PCells and judged on its own extracted
layout: DRC clean and LVS matched in the kit's decks, with one row on the
extracted block (the rows marked "layout" below that come from the block's
own configuration). The channel top, which joins the blocks, is not drawn
yet, so its nets carry estimated loads.

==========  ==========  ==========================================
Block       Area (um2)  Row judged on the block alone
==========  ==========  ==========================================
tia_pair    2610        tia_pm, op_tia_loop
post_amp    16074       post_amp_margin
out_buffer  2897        function_tt
dc_loop     16513       dc_loop_pm
bias        21404       startup
modes       608         open_pins_state
total       60106
==========  ==========  ==========================================

.. image:: post_amp_layout.png

The pictures of the other blocks are ``tia_pair_layout.png``,
``out_buffer_layout.png``, ``dc_loop_layout.png``, ``bias_layout.png`` and
``modes_layout.png`` beside this datasheet.

Typical curves
--------------

.. image:: zt_corners.png

.. image:: pulse.png

.. image:: noise_density.png

.. image:: model_vs_transistors.png

The TIA pair as drawn (``make layout-plot``):

.. image:: tia_pair_layout.png

Verilog-A model
---------------

``model/colbond_rx.va`` is a behavioural model of the channel with the same
ports, compiled by ``make model`` with OpenVAF into
``build/model/colbond_rx.osdi``. It is written as the channel's equations:

- the TIA core as a gain to the R_F return with two gain steps below 1 GHz,
  two poles, a right half-plane zero and an output limit, fed back through
  R_F, with C_IN behind the input device's base resistance and the input
  junction that takes the photocurrent once the core output limits;
- the post amplifier and buffer as a gain with a real pole, two pole pairs
  and their zeros, followed by an output limit of fitted sharpness and the
  followers' source resistance;
- the offset loop as an integrator whose rate is set by the channel's low
  cut-off and whose correction goes half to IN and half through the dummy
  TIA, with the range of the steered correction pair, and an integrator
  state that stops at the end of that range;
- the supply current, which follows the reference current;
- a white input noise current sized so that the model gives the channel's
  integrated input noise from 10 MHz to 6 GHz.

Every pole and the integrator are built with ``ddt`` on internal nodes. The
parameters are not fixed in the source. The ``model`` bench of the sign-off
fits them at each corner to runs of the transistor channel (the TIA pair
extracted) and writes the model card ``model_params.sp`` into its run
folder, as ``.model colbond_fit colbond_rx ...``. To simulate the model, load
the compiled file in ngspice (``osdi`` in ``.spiceinit``), include that card
and instantiate ``nrx IN OUTP OUTN IREF LOWGAIN HOLD STANDBY VDD VSS
colbond_fit``.

The model takes the three mode pins. LOWGAIN selects a second post
amplifier and an integrator rate of its own, fitted to a block run of the
channel with LOWGAIN high; HOLD and STANDBY stop the integrator; and in
standby the outputs and the supply current are off, while the IREF pin
still takes its current. The model has
no wake-up: it is back at once when STANDBY falls.

The model does not carry the HBT self-heating tail that follows a pulse
(about 0.6% two nanoseconds after a 50 uA pulse), the channel's dependence
on the supply voltage, or its start-up, so it is not meant for supply or
start-up records. Its input noise is white, so only the integral of the
noise density is modelled, not its shape.

No logic
--------

The channel has no logic. The bias current comes from the IREF pin, and the
mode pins act directly through static CMOS buffers on their switches, with
no state, clock or register. Nothing is trimmed or configured. The
sign-off's logic, Liberty and timing checks are not applicable for that
reason, and no digital implementation flow is run.

Not met and not built
---------------------

The figures below come from the sign-off run of a clean-clone ``.ci/run``
of commit 8cc6b1a, with every block extracted, unless another run is named.

- The overshoot on a 50 uA pulse is 10.67% at ff_cold with 0.88 nH, against
  the specification's 10%. It was 8.37% with the TIA pair alone drawn, and
  the drawn post amplifier added most of the rise. This binding row is open,
  so no release of the drawn channel can be cut yet.
- In low gain the settled offset with DC photocurrent within the rated
  75 uA fails 5 mV in some mismatch samples at the hot corners, because the
  offset loop's correction runs out of range.
- The 8 GHz stretch goal for bandwidth is missed at the slow and hot corner,
  where the bandwidth is 7.32 GHz with 0.72 nH.
- In low gain the overshoot on a 200 uA pulse is 12.88% at ff_cold with
  0.88 nH, against 10%. The TIA rings more at that level, and the low-gain
  path cannot filter it without losing its bandwidth at ss_hot. The row
  stays open after four recorded attempts.
- With HOLD high, the output is back within 2% of a 50 uA level 0.31 to
  4.94 ns after a 1 mA return, against 2 ns (missed at ff_cold and
  ff_hot). The self-heating of the post amplifier's switching pairs leaves a
  tail of about 4 mV. The row stays open after four recorded attempts.
- The channel top, which joins the six drawn blocks, is not drawn; its nets
  keep estimated wire loads.
- The resistor array of the drawn TIA pair has no dummy stripes at its ends,
  and IN leaves the pair on Metal4 rather than on top metal.
- The model records (large signal above, and ``doc/records.rst``) are those
  of the model of commit 23d43ab, fitted with the TIA pair alone drawn. The
  model's recovery from overload is faster than the transistors' (back
  within 10 mV 269 ns after 1 mA is released, against 371 ns, ``make
  overload`` at commit 98c25a1). The model has no wake-up from standby.
