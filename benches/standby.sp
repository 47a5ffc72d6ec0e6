Colbond standby and wake-up
.include photodiode.sp
.include fixture.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}

* PINS
* STANDBY is high from 1 us to 11 us. A 50 uA pulse at 0.5 us gives the
* level before standby, and the same pulse 1 us after wake-up is compared
* with it.
vlowgain lowgain_src 0 0
rlowgain lowgain_src lowgain 50
vhold hold_src 0 0
rhold hold_src hold 50
vstandby standby_src 0 pwl(0 0 1u 0 1.001u {vdd} 11u {vdd} 11.001u 0)
rstandby standby_src standby 50
ipd 0 pd dc 0 pwl(0 0 0.5u 0 0.50002u 50u 0.5005u 50u 0.50052u 0 12u 0 12.00002u 50u 12.0005u 50u 12.00052u 0)

* Drivers of the bases in benches/npn_standby.txt
.save v(outp) v(outn) v(vdd) i(vdd)
.include stress_nodes.sp
.save @n.xdut.xch.xbias.xmpass.nsg13_hv_pmos[ids]
.save @q.xdut.xch.xpost.xqe1p.qnpn13g2[ic] @q.xdut.xch.xpost.xqe1n.qnpn13g2[ic]
.save @q.xdut.xch.xpost.xqe2p.qnpn13g2[ic] @q.xdut.xch.xpost.xqe2n.qnpn13g2[ic]

* KLU runs this transient-only deck about a sixth faster with the same
* figures. It breaks .noise, so the decks with small-signal runs keep the
* default solver.
.options klu

.control
set wr_singlescale
set wr_vecnames
listing e
tran 1n 13u 0 2n
let idd = -i(vdd)
let vdiff = v(outp) - v(outn)
let vsup = v(vdd)
let ipass = @n.xdut.xch.xbias.xmpass.nsg13_hv_pmos[ids]
let ie1p = @q.xdut.xch.xpost.xqe1p.qnpn13g2[ic]
let ie1n = @q.xdut.xch.xpost.xqe1n.qnpn13g2[ic]
let ie2p = @q.xdut.xch.xpost.xqe2p.qnpn13g2[ic]
let ie2n = @q.xdut.xch.xpost.xqe2n.qnpn13g2[ic]
let vp = v(outp)
let vn = v(outn)
wrdata standby.txt idd vsup vdiff vp vn ipass ie1p ie1n ie2p ie2n
wrdata nodes.txt all
echo "t_pulse_before = 5e-07"
echo "t_standby_on = 1e-06"
echo "t_standby_off = 1.1e-05"
echo "t_pulse_after = 1.2e-05"
.endc
.end
