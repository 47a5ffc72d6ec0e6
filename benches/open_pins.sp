Colbond with its mode pins left open
.include photodiode.sp
.include fixture.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

* LOWGAIN, HOLD and STANDBY connect to nothing but the channel. The run
* starts from a supply ramp, so the pins must find their level by the
* pull-downs alone, as they do at power-up.
xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 pwl(0 0 2u {vdd})
ipd 0 pd dc 0 pwl(0 0 4u 0 4.00002u 50u 4.0005u 50u 4.00052u 0)

* KLU runs this transient-only deck about a sixth faster with the same
* figures. It breaks .noise, so the decks with small-signal runs keep the
* default solver.
.options klu

.control
tran 1n 4.001u 0 1n
let vdiff = v(outp) - v(outn)
meas tran base avg vdiff from=3.9u to=4u
meas tran top avg vdiff from=4.00036u to=4.00051u
let level_mv = (top - base)*1e3
* the buffered pin levels that reach the switches, each 0 V when its pin reads low
meas tran lg_v max v(xdut.xch.lg) from=3u to=4.001u
meas tran hld_v max v(xdut.xch.hld) from=3u to=4.001u
meas tran sby_v max v(xdut.xch.sby) from=3u to=4.001u
let levels = vector(3)
let levels[0] = lg_v
let levels[1] = hld_v
let levels[2] = sby_v
let pin_max_mv = vecmax(levels)*1e3
print level_mv pin_max_mv
.endc
.end
