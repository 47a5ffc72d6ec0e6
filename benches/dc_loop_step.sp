Colbond offset loop step response
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* 5 uA of DC photocurrent from 100 ns, which the offset loop must pull out of the output
ipd 0 pd dc 0 pwl(0 0 100n 0 101n 5u)

* KLU runs this transient-only deck about a sixth faster with the same
* figures. It breaks .noise, so the decks with small-signal runs keep the
* default solver.
.options klu

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 1.1u 0 1n
let vdiff = v(outp) - v(outn)
let vint = v(xdut.xch.xloop.vint)
wrdata step.txt vdiff vint
echo "t_step = 1e-07"
.endc
.end
