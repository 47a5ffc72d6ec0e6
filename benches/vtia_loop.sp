Colbond VTIA regulator loop gain
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
ipd 0 pd dc 0
vdd vdd 0 {vdd}

* PROBE AT THE PASS GATE
* The loop is broken between the error amplifier output eaout and the pass
* gate pgate. The resistor xrbreak is opened by alter below (m=1e-6, near
* 0.1 Gohm) and these sources take its place.
vinj xdut.xch.xbias.eaout xg dc 0 ac 0
vsense xg xdut.xch.xbias.pgate dc 0
iinj 0 xg dc 0 ac 0

.control
set vint = xdut.xch.xloop.vint
set wr_singlescale
set wr_vecnames
alter @n.xdut.xch.xbias.xrbreak.nr1[m]=1e-6

alter vinj acmag=1
ac dec 40 1k 10g
let v_g = v(xg)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 10g
let i_g = i(vsense)

* Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v_g + 1)/ac1.v_g
let ti = (1 - i_g)/i_g
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.txt t
.endc
.include op_check.sp
.end
