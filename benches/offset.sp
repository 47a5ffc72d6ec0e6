Colbond offset after the loop settles
.include photodiode.sp
.include fixture.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n idc=0 tstop=6u

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
ipd 0 pd dc {idc}   ; DC photocurrent, 0 for the offset row
* The run starts from a supply ramp, because the operating point of some
* mismatch samples does not converge with the HBT self-heating.
vdd vdd 0 pwl(0 0 2u {vdd})

* PINS
* LOWGAIN goes high at 4 us and low again at 5 us, with HOLD low, and the
* offset is read 1 us after each change. A run with tstop=4u ends before.
* Steps of up to 4 ns gave the figures of 1 ns steps to five digits.
vlowgain lowgain_src 0 pwl(0 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0)
rlowgain lowgain_src lowgain 50
vhold hold_src 0 0
rhold hold_src hold 50
vstandby standby_src 0 0
rstandby standby_src standby 50
vstop stop 0 {tstop}   ; carries the stop time into the control block

.save v(outp) v(outn) v(xdut.xch.xloop.vint) v(xdut.xch.xloop.fp) v(xdut.xch.xloop.fn)
.save @n.xdut.xch.xloop.xmc1.nsg13_hv_nmos[ids] @n.xdut.xch.xloop.xmc2.nsg13_hv_nmos[ids]

* KLU runs this transient-only deck about a sixth faster with the same
* figures. It breaks .noise, so the decks with small-signal runs keep the
* default solver.
.options klu

.control
set wr_singlescale
set wr_vecnames
let stop_time = @vstop[dc]
tran 4n $&stop_time 0 4n
let vdiff = v(outp) - v(outn)
let vint = v(xdut.xch.xloop.vint)
let vgm = v(xdut.xch.xloop.fp) - v(xdut.xch.xloop.fn)
wrdata offset.txt vdiff vint vgm
let ia = @n.xdut.xch.xloop.xmc1.nsg13_hv_nmos[ids]
let ib = @n.xdut.xch.xloop.xmc2.nsg13_hv_nmos[ids]
meas tran ia_end find ia at=4u
meas tran ib_end find ib at=4u
let ia_ua = ia_end*1e6
let it_ua = (ia_end + ib_end)*1e6
echo "ia_ua = $&ia_ua"
echo "it_ua = $&it_ua"
echo "t_settled = 4e-06"
echo "t_lowgain_up = 4e-06"
echo "t_lowgain_down = 5e-06"
.endc
.end
