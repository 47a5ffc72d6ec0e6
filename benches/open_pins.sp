Colbond with its mode pins left open
.include photodiode.sp
.include fixture.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

* LOWGAIN, HOLD and STANDBY connect to nothing but the channel
xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
ipd 0 pd dc 0 pwl(0 0 1n 0 1.02n 50u 1.5n 50u 1.52n 0)

.control
tran 1p 2n
let vdiff = v(outp) - v(outn)
meas tran base avg vdiff from=0.8n to=1n
meas tran top avg vdiff from=1.36n to=1.51n
let level_mv = (top - base)*1e3
* the buffered pin levels that reach the switches, each 0 V when its pin reads low
meas tran lg_v max v(xdut.xch.lg)
meas tran hld_v max v(xdut.xch.hld)
meas tran sby_v max v(xdut.xch.sby)
let levels = vector(3)
let levels[0] = lg_v
let levels[1] = hld_v
let levels[2] = sby_v
let pin_max_mv = vecmax(levels)*1e3
print level_mv pin_max_mv
.endc
.end
