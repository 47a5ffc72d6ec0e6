# Colbond

Colbond is a transimpedance receive channel for lidar and time-of-flight sensor
chips in IHP SG13G2. The photodiode is a separate die, wire-bonded to the
channel input. Instead of treating the bond wire as a parasitic, we design it
into the input network: the photodiode and pad capacitance, the wire
inductance, the far pad with the TIA input capacitance and the TIA input
resistance R_IN = R_F/(1 + A) form a third-order ladder that extends the
bandwidth of the shunt-feedback TIA. The channel drives a 100 ohm
differential load.

Every block is a hand-written SPICE subcircuit on the kit's devices
(npn13G2, HV MOS, rppd, rsil, cap_cmim), and every block is drawn by a
klayout.db script of its own with the kit's PCells. The channel benches
simulate each block from its extracted layout; only the nets between the
blocks keep estimated loads, because the channel top is not drawn. Every
figure below comes from ngspice runs of the transistor-level channel, except
the rows named model, which compare the channel's Verilog-A model with the
transistors.

The channel's product datasheet is [doc/datasheet.rst](doc/datasheet.rst):
ports, operating conditions, electrical characteristics over the five
corners, typical curves, the modes and the model. The channel has no logic.
Its bias comes from the IREF pin, and its three mode pins (LOWGAIN, HOLD and
STANDBY) act directly through CMOS buffers on the switches that they set,
with no state, clock or register. Signoff's logic, Liberty and timing checks
therefore do not apply, and no digital implementation flow is run.

## Block diagram

```
            photodiode model (bench)              +-----------+   +------------+
 Ipd -> C_PD+pad -> L_BW -> pad -> IN --> TIA --> |           |-->|            |--> OUTP
                                                  | post_amp  |   | out_buffer |       100 ohm
                             dummy TIA ---------> |           |-->|            |--> OUTN
                                ^                 +-----------+   +------------+
                                |  correction currents (IN and dummy input)     |
                                +------------------ dc_loop <------------------+
 IREF -> bias -> VTIA, VCAS, VBN

 LOWGAIN -> modes -> post_amp stage 2 (gain 12 dB lower)
 HOLD    -> modes -> dc_loop (correction frozen)
 STANDBY -> modes -> bias, post_amp, dc_loop (every path from VDD off)
```

| Pin | Level | Open pin | Function |
|---|---|---|---|
| LOWGAIN | CMOS on VDD, active high | high gain | post amplifier gain about 12 dB lower, for near and strong returns; change it only while HOLD is low |
| HOLD | CMOS on VDD, active high | loop running | freezes the offset loop's correction during a listening window |
| STANDBY | CMOS on VDD, active high | on | every current path from VDD off; the integrator keeps its charge |

| Cell | File | Contents |
|---|---|---|
| tia_pair | cells/tia_pair.sp | main and dummy shunt-feedback TIA: cascoded common-emitter stage, emitter follower, R_F |
| post_amp | cells/post_amp.sp | three active-feedback gain stages with degenerated pairs, a low-gain pair in stage 2, standby switches |
| out_buffer | cells/out_buffer.sp | emitter followers driving the 100 ohm load |
| dc_loop | cells/dc_loop.sp | offset loop: sense filters, transconductor, integrator with its hold steering and follower, HV NMOS correction at both TIA inputs |
| bias | cells/bias.sp | IREF mirror and VBN, PTAT core, VTIA regulator with its core replica, VCAS, standby switches |
| modes | cells/modes.sp | pull-downs and HV CMOS buffers of LOWGAIN, HOLD and STANDBY |
| colbond_rx | cells/colbond_rx.sp | channel top (included by the benches) |

## Layout

Each block is one cell drawn by `layout/BLOCK.py` with the kit's PCells and
plain klayout.db shapes, and each has a configuration of kind analog of its
own in `signoff/`, which checks its DRC and LVS and holds one row on the
extracted block. `make layout` writes `build/layout/BLOCK.gds` for the six
blocks (never committed), and `make layout-plot` draws the pictures in
`doc/`. `make pex` writes the netlists that the benches simulate: Magic's
extraction (capacitance only) with the fingers of each MOS merged into one
device and the schematic's device names kept where a device alone has its
nets (`benches/pex_netlist.py`).

| Block | Area (um2) | Matching |
|---|---|---|
| tia_pair | 2610 | Q1 halves alternating main and dummy, so IN and DIN are equally long; followers common-centroid; each resistor beside its twin |
| post_amp | 16074 | the two halves mirrored; the input quad A B A B; rsil loads as crossed halves; the low-gain pair under the stage 2 pair it replaces |
| out_buffer | 2897 | followers and sinks mirrored about the output axis |
| dc_loop | 16513 | transconductor pair and mirror common-centroid; hold switches mirrored against their twins |
| bias | 21404 | PTAT 1:8 pair as a ring of eight around the unit pair; the core replica on the edge facing the TIA pair |
| modes | 608 | none needed |

The areas are signoff's own figures (`BLOCK.area_um2`): the post
amplifier's from `signoff run signoff/post_amp.toml` on the drawing with the
substrate tie along its stage 3 tail, the others from the release run below.
The six blocks take 60,100 um2 before the channel top is drawn.

![The drawn post amplifier](doc/post_amp_layout.png)

The other blocks are in `doc/tia_pair_layout.png`, `doc/out_buffer_layout.png`,
`doc/dc_loop_layout.png`, `doc/bias_layout.png` and `doc/modes_layout.png`.

## Placing the channel in xschem

The channel has an xschem symbol, `xschem/colbond_rx.sym`, with IN and IREF
on the left, OUTP and OUTN on the right, LOWGAIN, HOLD and STANDBY along the
bottom, VDD on top and VSS at the bottom. To place it, start xschem with the
kit's xschemrc and with `XSCHEM_USER_LIBRARY_PATH` set to the `xschem` folder
of this repository, and insert `colbond_rx.sym`. The instance is netlisted as
`x1 IN OUTP OUTN IREF LOWGAIN HOLD STANDBY VDD VSS colbond_rx`, and the
symbol adds an `.include` of `cells/colbond_rx.sp`, so the netlist carries
the channel's schematic netlist with no further setup (the sign-off benches
use the extracted blocks instead). The top schematic must load the kit's HV
MOS, HBT, resistor and capacitor models, and ngspice needs the kit's
`.spiceinit` beside the netlist, as for the kit's own examples.
`xschem/colbond_rx_tb.sch` is an example that drives the channel through the
photodiode and bond wire of `benches/photodiode.sp` and prints the settled
level of a 50 uA pulse (178 mV at tt). `make xschem-netlist` writes its
netlist to `build/xschem/`, and `tests/test_xschem.py` netlists it with
xschem in batch mode and simulates it.

## Results

Every block is simulated from its extracted layout (capacitance only), with
estimated loads on the nets between blocks; the Netlist column says which
netlist gave each worst figure. The runs cover the five corners of the
specification (typical; slow at 2.375 V and 105 C or -40 C; fast at 2.625 V
and -40 C or 105 C) with the bond wire at 0.72, 0.8 and 0.88 nH. "Typical"
is the worst value at the typical corner over the wire lengths. The offset
rows hold 16 fixed-seed mismatch samples at every corner. The rows after
model_bw, and the crossing rows, are the project's own additions for cases
found in the design reviews and for the three modes, which run with their
pin held high by the bench; the rows named model compare the fitted
Verilog-A model with the transistors at the same corner.
The crossings configuration adds four corners that the specification's
ranges allow and no locked corner takes: slow HBTs with low-sheet resistors
when cold, fast HBTs with high-sheet resistors when hot, fast and hot at the
low supply, and slow and cold at the high supply. Each drawn block has a
configuration of its own, which checks its DRC and LVS and holds one row on
the extracted block. The tables are written by `doc/results_table.py`
(`make results` runs the sign-off first).

The tables below come from the sign-off runs of a clean-clone `.ci/run` of
commit 8cc6b1a (`signoff run`, every configuration side by side), which gave
SIGNOFF PASS for the six drawn blocks and the crossings and SIGNOFF OPEN for
the channel. The post amplifier has since gained a substrate tie along its
stage 3 tail, which adds 0.2 fF between VBN and VSS to its extracted
netlist, and the operating-point check a tighter step tolerance on its
supply ramp; the tables were not rerun for either. `signoff run --release`
was last run on commit 3e6764e, before the low-gain base resistors were
cut; it gave SIGNOFF PASS for the six blocks and the crossings. With every
block drawn, one binding row of the specification is missed: the overshoot
on a 50 uA pulse at ff_cold with 0.88 nH (10.67% against 10%, 8.37% with the
TIA pair alone drawn). The planted degeneration slip of the post amplifier
cannot be built into the drawing, so it catches nothing. Those stand in
`signoff/pending` with their reasons, beside two rows of the modes that stay
open with four recorded attempts each (doc/attempts/): lowgain_overshoot (12.88% at ff_cold with
0.88 nH, against 10%) and hold_recovery (4.94 ns at ff_cold, against 2 ns).
The 8 GHz stretch row is missed at ss_hot (7.32 GHz with 0.72 nH); it is
printed and gates nothing. `signoff/pending` also holds the project's own
open items: one listed test miss, the model records still to be rerun on
the drawn blocks, and the CI time. Every other row is met, the model lies
within the specification's 10% of the transistors, and the other planted
faults are caught.

<!-- results: generated by doc/results_table.py -->

From `signoff run signoff/colbond.toml` (clean-clone .ci/run of commit 8cc6b1a, signoff run, 2026-12-21):

| Row | Limit | Unit | Typical | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_tt | at least 99.8 | mV | 177.1 | 177.1 | tt lbw=0.8n | extracted | met |
| function | at least 99.8 | mV | 177.1 | 152 | ff_hot lbw=0.72n | extracted | met |
| zt | at least 66 | dBohm | 71.12 | 69.75 | ff_hot lbw=0.72n | extracted | met |
| bw | at least 6 | GHz | 10.4 | 7.323 | ss_hot lbw=0.72n | extracted | met |
| bw_stretch | at least 8 | GHz | 10.4 | 7.323 | ss_hot lbw=0.72n | extracted | missed (stretch) |
| peaking | at most 1 | dB | 0.1348 | 0.4474 | ff_cold lbw=0.88n | extracted | met |
| low_cutoff | shown only | MHz | 3.797 | 3.797 | tt lbw=0.8n | extracted | measured (stretch) |
| noise | at most 2 | uA | 1.019 | 1.157 | ss_hot lbw=0.72n | extracted | met |
| overshoot | at most 10 | % | 3.652 | 10.67 | ff_cold lbw=0.88n | extracted | missed |
| offset | at most 5 | mV | 1.081 | 1.231 | ff_hot sample 14 | extracted | met |
| vce_max | at most 2 | V | 1.7 | 1.841 | ss_cold lbw=0.72n | extracted | met |
| vce_highz | at most 1.6 | V | 1.121 | 1.132 | ss_hot lbw=0.72n | extracted | met |
| tia_pm | at least 45 | deg | 51.53 | 50.52 | ss_cold lbw=0.72n | extracted | met |
| dc_loop_pm | at least 60 | deg | 84.58 | 83.57 | ff_cold | extracted | met |
| startup | at most 5 | us | 0.2396 | 0.5295 | ss_hot | extracted | met |
| power | at most 80 | mW | 65.29 | 65.29 | tt | extracted | met |
| model_bw | at most 10 | % | 0.3767 | 0.8875 | ff_cold lbw=0.72n | extracted | met |
| startup_function | at least 99.8 | mV | 177.1 | 152 | ff_hot | extracted | met |
| linearity | at least -0.5 and at most 0.5 | dB | 0.13 | 0.2992 | ff_cold lbw=0.72n | extracted | met |
| vtia_pm | at least 45 | deg | 75.93 | 72.85 | ff_cold | extracted | met |
| post_amp_margin | at least 0.76 |  | 0.9226 | 0.9208 | ff_cold | extracted | met |
| dc_loop_cutoff | at least 2.5 and at most 10 | MHz | 4.756 | 2.831 | ss_hot | extracted | met |
| dc_loop_undershoot | at most 8.7 | % | 0.0005086 | 0.02045 | ff_cold | extracted | met |
| model_zt_tt | at least 66 | dBohm | 71.16 | 71.16 | tt lbw=0.72n | extracted | met |
| model_zt | at least 66 | dBohm | 71.16 | 69.87 | ff_hot lbw=0.72n | extracted | met |
| model_pulse50 | at least -10 and at most 10 | % | -1.707 | -2.483 | ff_cold lbw=0.72n | extracted | met |
| model_pulse100 | at least -10 and at most 10 | % | -5.772 | -6.991 | ff_cold lbw=0.72n | extracted | met |
| model_pulse300 | at least -10 and at most 10 | % | 3.491 | 4.708 | ff_cold lbw=0.72n | extracted | met |
| model_fl | at least -10 and at most 10 | % | 4.603 | 5.847 | ff_hot lbw=0.72n | extracted | met |
| model_pulse500 | at least -10 and at most 10 | % | 4.038 | 5.394 | ff_cold lbw=0.72n | extracted | met |
| model_settle_1ma | at least 0.5 and at most 2 |  | 1.344 | 0.6971 | ff_cold lbw=0.88n | extracted | met |
| model_bw_lowgain | at most 10 | % | 0.3894 | 1.481 | ss_hot lbw=0.72n | extracted | met |
| model_pulse200_lowgain | at least -10 and at most 10 | % | -2.18 | -2.965 | ss_cold lbw=0.72n | extracted | met |
| model_fit_db | at most 0.2 | dB | 0.1213 | 0.1919 | ff_cold lbw=0.72n | extracted | met |
| model_fit_deg | at most 3 | deg | 1.102 | 1.279 | ss_cold lbw=0.72n | extracted | met |
| model_out_limit | at most 3 | % | 0.5917 | 1.048 | ss_cold lbw=0.72n | extracted | met |
| model_core_limit | at most 5 | % | 2.222 | 4.098 | ss_hot lbw=0.72n | extracted | met |
| lowgain_step | at least 10.5 and at most 13.5 | dB | 12.33 | 12.69 | ff_cold lbw=0.8n | extracted | met |
| lowgain_bw | at least 6 | GHz | 9.067 | 6.527 | ss_hot lbw=0.72n lowgain=1 | extracted | met |
| lowgain_peaking | at most 1 | dB | 0.006494 | 0.3257 | ff_cold lbw=0.88n lowgain=1 | extracted | met |
| lowgain_overshoot | at most 10 | % | 4.441 | 12.88 | ff_cold ipk=200u lbw=0.88n lowgain=1 | extracted | missed |
| lowgain_vce_max | at most 2 | V | 1.791 | 1.932 | ss_cold ipk=200u lbw=0.72n lowgain=1 | extracted | met |
| lowgain_vce_highz | at most 1.6 | V | 1.121 | 1.132 | ss_hot ipk=200u lbw=0.72n lowgain=1 | extracted | met |
| lowgain_base_drive | at most 1000 | ohm | 648.4 | 719.2 | ss_hot lowgain=1 | extracted | met |
| op_base_drive | at most 0.1 | mV | 7.489e-05 | 0.0004312 | ff_hot lowgain=1 | extracted | met |
| lowgain_linearity | at least -0.5 and at most 0.5 | dB | 0.1447 | 0.2397 | ff_cold ipk=200u lbw=0.8n lowgain=1 | extracted | met |
| lowgain_noise | shown only | uA | 1.441 | 1.441 | tt lbw=0.8n lowgain=1 | extracted | measured (stretch) |
| lowgain_offset_on | at most 5 | mV | 1.302 | 2.459 | ff_hot sample 8 | extracted | met |
| lowgain_offset_off | at most 5 | mV | 1.081 | 1.231 | ff_hot sample 14 | extracted | met |
| hold_shift | at most 5 | mV | 0.4292 | 0.6518 | ff_cold | extracted | met |
| hold_shift_tt | at most 5 | mV | 0.4292 | 0.4292 | tt | extracted | met |
| hold_release | at most 3.6 | mV | 0.3989 | 0.4837 | ss_cold | extracted | met |
| hold_recovery | at most 2 | ns | 0.4595 | 4.936 | ff_cold | extracted | missed |
| run_recovery | shown only | ns | 30.4 | 30.4 | tt | extracted | measured (stretch) |
| hold_train_drift | shown only | mV | 6.215e-08 | 6.215e-08 | tt | extracted | measured (stretch) |
| standby_power | at most 1 | mW | 0.2597 | 0.2745 | ff_cold | extracted | met |
| wake | at most 1 | us | 0.6608 | 0.7393 | ff_cold | extracted | met |
| wake_pulse | at least -2 and at most 2 | % | -0.0003893 | -0.001471 | ff_hot | extracted | met |
| standby_vce_max | at most 2 | V | 1.701 | 1.841 | ss_cold | extracted | met |
| standby_vce_highz | at most 1.6 | V | 1.449 | 1.56 | ff_cold | extracted | met |
| power_modes | at most 66 | mW | 65.29 | 65.29 | tt | extracted | met |
| open_pins | at least 99.8 | mV | 177.3 | 152 | ff_hot | extracted | met |
| open_pins_state | at most 250 | mV | 0.02497 | 0.03382 | ss_hot | extracted | met |
| op_ac | at most 0.1 | mV | 0.0003712 | 0.0004862 | ss_cold lbw=0.72n | extracted | met |
| op_ac_lowgain | at most 0.1 | mV | 0.0003019 | 0.0003418 | ff_cold lbw=0.72n lowgain=1 | extracted | met |
| op_noise | at most 0.1 | mV | 0.0003712 | 0.0004862 | ss_cold lbw=0.72n | extracted | met |
| op_tia_loop | at most 0.1 | mV | 0.0003712 | 0.0004862 | ss_cold lbw=0.72n | extracted | met |
| op_dc_loop | at most 0.1 | mV | 0.0003615 | 0.0004769 | ss_cold | extracted | met |
| op_vtia_loop | at most 0.1 | mV | 0.0003712 | 0.0004862 | ss_cold | extracted | met |
| op_model | at most 0.1 | mV | 0.000374 | 0.0004891 | ss_cold lbw=0.72n | extracted | met |
| op_post_amp_loop | at most 0.1 | mV | 0.0003711 | 0.0004861 | ss_cold | extracted | met |

From `signoff run signoff/crossings.toml` (clean-clone .ci/run of commit 8cc6b1a, signoff run, 2026-12-21):

| Row | Limit | Unit | Typical | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| zt_cross | at least 66 | dBohm | 71.12 | 68.17 | hbt_slow_res_low_cold lbw=0.72n | extracted | met |
| bw_cross | at least 6 | GHz | 10.4 | 8.935 | ss_cold_high_vdd lbw=0.72n | extracted | met |
| peaking_cross | at most 1 | dB | 0.1348 | 0.2404 | hbt_fast_res_high_hot lbw=0.72n | extracted | met |
| function_cross | at least 99.8 | mV | 177.1 | 128.4 | hbt_slow_res_low_cold lbw=0.72n | extracted | met |
| overshoot_cross | at most 10 | % | 3.652 | 6.385 | ff_hot_low_vdd lbw=0.88n | extracted | met |
| noise_cross | at most 2 | uA | 1.019 | 1.132 | ff_hot_low_vdd lbw=0.72n | extracted | met |
| linearity_cross | at least -0.5 and at most 0.5 | dB | 0.13 | 0.2401 | ss_cold_high_vdd lbw=0.72n | extracted | met |
| vce_max_cross | at most 2 | V | 1.7 | 1.84 | ss_cold_high_vdd lbw=0.72n | extracted | met |
| vce_highz_cross | at most 1.6 | V | 1.121 | 1.128 | hbt_slow_res_low_cold lbw=0.72n | extracted | met |
| lowgain_base_drive_cross | at most 1000 | ohm | 648.4 | 714.8 | hbt_fast_res_high_hot lowgain=1 | extracted | met |
| offset_cross | at most 5 | mV |  | 1.202 | hbt_slow_res_low_cold tstop=4u sample 10 | extracted | met |
| tia_pm_cross | at least 45 | deg | 51.53 | 50.69 | ss_cold_high_vdd lbw=0.72n | extracted | met |
| dc_loop_pm_cross | at least 60 | deg | 84.58 | 83.18 | hbt_fast_res_high_hot | extracted | met |
| dc_loop_cutoff_cross | at least 2.5 and at most 10 | MHz | 4.756 | 3.331 | ff_hot_low_vdd | extracted | met |
| dc_loop_undershoot_cross | at most 8.7 | % | 0.0005086 | 0.01893 | ss_cold_high_vdd | extracted | met |
| vtia_pm_cross | at least 45 | deg | 75.93 | 68.39 | ss_cold_high_vdd | extracted | met |
| post_amp_margin_cross | at least 0.76 |  | 0.9226 | 0.92 | ss_cold_high_vdd | extracted | met |
| startup_cross | at most 5 | us | 0.2396 | 0.2906 | hbt_slow_res_low_cold | extracted | met |
| startup_function_cross | at least 99.8 | mV | 177.1 | 128.4 | hbt_slow_res_low_cold | extracted | met |
| op_ac_cross | at most 0.1 | mV | 0.0003712 | 0.0004151 | ss_cold_high_vdd lbw=0.72n | extracted | met |
| op_noise_cross | at most 0.1 | mV | 0.0003712 | 0.0004151 | ss_cold_high_vdd lbw=0.72n | extracted | met |
| op_tia_loop_cross | at most 0.1 | mV | 0.0003712 | 0.000415 | ss_cold_high_vdd lbw=0.72n | extracted | met |
| op_dc_loop_cross | at most 0.1 | mV | 0.0003615 | 0.0004241 | ss_cold_high_vdd | extracted | met |
| op_vtia_loop_cross | at most 0.1 | mV | 0.0003712 | 0.0004151 | ss_cold_high_vdd | extracted | met |
| op_post_amp_loop_cross | at most 0.1 | mV | 0.0003711 | 0.0004151 | ss_cold_high_vdd | extracted | met |
| op_base_drive_cross | at most 0.1 | mV | 7.489e-05 | 0.0004346 | ss_cold_high_vdd lowgain=1 | extracted | met |

From `signoff run signoff/tia_pair.toml` (clean-clone .ci/run of commit 8cc6b1a, signoff run, 2026-12-21):

| Row | Limit | Unit | Typical | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| tia_pm | at least 45 | deg | 53.83 | 52.65 | ss_cold lbw=0.72n | extracted | met |
| op_tia_loop | at most 0.1 | mV | 0.0001891 | 0.0004093 | ff_hot lbw=0.72n | extracted | met |

From `signoff run signoff/post_amp.toml` (clean-clone .ci/run of commit 8cc6b1a, signoff run, 2026-12-21):

| Row | Limit | Unit | Typical | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| post_amp_margin | at least 0.76 |  | 0.9226 | 0.9207 | ff_cold | extracted | met |

From `signoff run signoff/out_buffer.toml` (clean-clone .ci/run of commit 8cc6b1a, signoff run, 2026-12-21):

| Row | Limit | Unit | Typical | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_tt | at least 99.8 | mV | 178.3 | 178.3 | tt lbw=0.8n | extracted | met |

From `signoff run signoff/dc_loop.toml` (clean-clone .ci/run of commit 8cc6b1a, signoff run, 2026-12-21):

| Row | Limit | Unit | Typical | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| dc_loop_pm | at least 60 | deg | 84.62 | 83.63 | ff_cold | extracted | met |

From `signoff run signoff/bias.toml` (clean-clone .ci/run of commit 8cc6b1a, signoff run, 2026-12-21):

| Row | Limit | Unit | Typical | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| startup | at most 5 | us | 0.2396 | 0.5284 | ss_hot | extracted | met |

From `signoff run signoff/modes.toml` (clean-clone .ci/run of commit 8cc6b1a, signoff run, 2026-12-21):

| Row | Limit | Unit | Typical | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| open_pins_state | at most 250 | mV | 0.0326 | 0.04736 | ss_hot | extracted | met |

<!-- end of results -->

The bond wire at work (typical corner, extracted TIA pair, `make wire-plot`
on the circuits of commit 6f658a2; the curve without a wire uses 1 pH):

![Transimpedance for several bond-wire inductances](doc/wire_sweep.png)

## Verilog-A model

`model/colbond_rx.va` models the channel with the ports of colbond_rx, and
`make model` compiles it with OpenVAF into `build/model/colbond_rx.osdi`.
Its poles and its offset-loop integrator are built with `ddt` on internal
nodes. Its parameters are not fixed in the source: the sign-off's `model`
bench fits them at each corner to block runs of the transistor channel
(the TIA pair extracted), writes the fitted card into its run folder, and
compares the model with the transistors in the photodiode fixture. The
rows model_bw (the specification's 10%), model_zt, model_fl,
model_pulse50 to model_pulse500 and model_settle_1ma (settling after a
1 mA pulse) hold that comparison, and the rows model_fit_db, model_fit_deg,
model_out_limit and model_core_limit hold the fits to their bounds. The
model takes the mode pins: a second post amplifier fitted to a block run
with LOWGAIN high (rows model_bw_lowgain and model_pulse200_lowgain), an
integrator that stops while HOLD or STANDBY is high, and no output or
supply current in standby. Records too long for
the sign-off runs are made with the model and kept in
[doc/records.rst](doc/records.rst).

## Getting started

The project needs ngspice with the IHP SG13G2 models under `$PDK_ROOT`,
OpenVAF (for the model), Python 3 with `venv`, a Python with KLayout's
`klayout` module named by `$PYTHON_EXE` (for the kit's PCells), and the
sign-off command `signoff`,
which judges the channel. `signoff` is a tool of this machine's image, not part of this
repository; its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

Run the channel at the typical corner and print its figures (this also sets up
the Python environment in `build/venv`, with the package versions pinned in
`requirements.txt` and `constraints.txt`):

    make typical

Pass the tests (the layout and the model are built first; the measurement
tests then run beside `signoff run` on every configuration in `signoff/`,
the configurations side by side, and the list of open items is printed
last):

    make check

Other targets: `make results` rewrites the tables above from a fresh
sign-off run; `make tia-block CORNER=ss_cold` prints the TIA core's A, R_IN,
C_IN and core poles; `make post-amp-block CORNER=tt` sweeps the post amplifier
and buffer; `make wire-plot` redraws the plot above; `make layout` draws the
six blocks into `build/layout/` (with the kit's KLayout Python in
`$PYTHON_EXE`), `make pex` writes their extracted netlists into
`build/pex/`, and `make layout-plot` redraws the layout pictures in `doc/`;
`make stress-nodes` rewrites the list of nodes that the pulse and standby
decks save.
`make datasheet` redraws the plots of `doc/datasheet.rst` and its table of
electrical characteristics from the runs that `make signoff` left, and
`make datasheet-run` makes those runs first.
`make linearity` and `make pulse-train` make the long records with the fitted
model (linearity from 1 uA to 1 mA, and lidar pulse trains), and `make
overload` records the recovery from 1 mA of DC photocurrent on the model and
on the transistors; their results are kept in `doc/records.rst`. `make
dc-range CORNER=tt` runs the offset deck with 0 to 75 uA of DC photocurrent.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the SPICE subcircuits |
| model/ | the Verilog-A model of the channel |
| layout/ | one script a block that draws it |
| xschem/ | the channel's xschem symbol and an example testbench |
| benches/ | ngspice decks, the photodiode model, the post scripts and the netlist helpers of the benches |
| measure/ | Python measurement code (bandwidth, peaking, overshoot, settling, phase margin, device stress, noise, the model's fits) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests and planted faults |
| doc/ | datasheet, model records, design review, design notes, plots |
