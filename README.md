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
(npn13G2, HV MOS, rppd, cap_cmim), and every figure below comes from ngspice
runs of the transistor-level channel.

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
```

| Cell | File | Contents |
|---|---|---|
| tia_pair | cells/tia_pair.sp | main and dummy shunt-feedback TIA: cascoded common-emitter stage, emitter follower, R_F |
| post_amp | cells/post_amp.sp | three active-feedback gain stages with degenerated pairs |
| out_buffer | cells/out_buffer.sp | emitter followers driving the 100 ohm load |
| dc_loop | cells/dc_loop.sp | offset loop: sense filters, transconductor, integrator, HV NMOS correction at both TIA inputs |
| bias | cells/bias.sp | IREF mirror and VBN, PTAT core, VTIA regulator with its core replica, VCAS |
| colbond_rx | cells/colbond_rx.sp | channel top (included by the benches) |

RESULTS_TABLE

The bond wire at work (typical corner, schematic, `make wire-plot`):

![Transimpedance for several bond-wire inductances](doc/wire_sweep.png)

## Getting started

The project needs ngspice with the IHP SG13G2 models under `$PDK_ROOT`,
Python 3 with `venv`, and the sign-off command `signoff`, which judges the
channel. `signoff` is a tool of this machine's image, not part of this
repository; its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

Run the channel at the typical corner and print its figures (this also sets up
the Python environment in `build/venv`):

    make typical

Pass the tests (the measurement tests, then `signoff run` on every
configuration in `signoff/`, then the list of open items):

    make check

Other targets: `make tia-block CORNER=ss_cold` prints the TIA core's A, R_IN,
C_IN and core poles; `make post-amp-block CORNER=tt` sweeps the post amplifier
and buffer; `make wire-plot` redraws the plot above.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the SPICE subcircuits |
| benches/ | ngspice decks, the photodiode model and the post scripts |
| measure/ | Python measurement code (bandwidth, peaking, overshoot, settling, phase margin, device stress) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests and planted faults |
| doc/ | design review, design notes, plots |
