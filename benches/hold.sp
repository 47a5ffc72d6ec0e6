Colbond offset loop in hold
.include photodiode.sp
.include fixture.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
* The run starts from a supply ramp like the offset bench and lets the loop
* settle until 5 us.
vdd vdd 0 pwl(0 0 2u {vdd})

* MODE PINS
* HOLD for 10 us without a return, then for 2 us with a 1 mA return inside,
* then low for a second 1 mA return.
vlowgain lowgain_src 0 pwl(0 0 20u 0)
rlowgain lowgain_src lowgain 50
vhold hold_src 0 pwl(0 0 5u 0 5.001u {vdd} 15u {vdd} 15.001u 0 16u 0 16.001u {vdd} 18u {vdd} 18.001u 0)
rhold hold_src hold 50
vstandby standby_src 0 pwl(0 0 20u 0)
rstandby standby_src standby 50

* RETURNS
* 1 mA, 500 ps at half height with 20 ps edges
ipd 0 pd dc 0 pwl(0 0 16.5u 0 16.50002u 1m 16.5005u 1m 16.50052u 0 19u 0 19.00002u 1m 19.0005u 1m 19.00052u 0)

.save v(outp) v(outn) v(hold) v(xdut.xch.xloop.vint)

* KLU runs this transient-only deck about a sixth faster with the same
* figures. It breaks .noise, so the decks with small-signal runs keep the
* default solver.
.options klu

.control
set wr_singlescale
set wr_vecnames
tran 1n 19.5u 0 2n
let vdiff = v(outp) - v(outn)
let vint = v(xdut.xch.xloop.vint)
let vhold = v(hold)
wrdata hold.txt vdiff vint vhold
echo "t_return_hold = 1.650001e-05"
echo "t_return_run = 1.900001e-05"
.endc
.end
