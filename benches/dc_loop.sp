Colbond offset loop gain
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
ipd 0 pd dc 0
vdd vdd 0 {vdd}

* PROBE AT THE INTEGRATOR OUTPUT
* The loop is broken between vint and the correction gate vctl. The gate
* resistor xrg is opened by alter below and these sources take its place.
* Its multiplier m=1e-6 leaves near 1 Gohm; a long l instead upset the
* operating point at ss_cold.
vinj xdut.xch.xloop.vint xl dc 0 ac 0
vsense xl xdut.xch.xloop.vctl dc 0
iinj 0 xl dc 0 ac 0

.control
set vint = xdut.xch.xloop.vint
set wr_singlescale
set wr_vecnames
alter @n.xdut.xch.xloop.xrg.nr1[m]=1e-6

alter vinj acmag=1
ac dec 40 1k 1g
let v_l = v(xl)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 1g
let i_l = i(vsense)

* Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v_l + 1)/ac1.v_l
let ti = (1 - i_l)/i_l
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.txt t
.endc
.include op_check.sp
.end
