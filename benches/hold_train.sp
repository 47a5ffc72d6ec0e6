Colbond offset loop with HOLD at the shot rate
.include photodiode.sp
.include fixture.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 pwl(0 0 2u {vdd})

* MODE PINS
* From 5 us, HOLD is high for 200 ns of every 1 us, 21 times.
vlowgain lowgain_src 0 pwl(0 0 30u 0)
rlowgain lowgain_src lowgain 50
vhold hold_src 0 pwl(0 0
+ 5u 0 5.001u {vdd} 5.2u {vdd} 5.201u 0
+ 6u 0 6.001u {vdd} 6.2u {vdd} 6.201u 0
+ 7u 0 7.001u {vdd} 7.2u {vdd} 7.201u 0
+ 8u 0 8.001u {vdd} 8.2u {vdd} 8.201u 0
+ 9u 0 9.001u {vdd} 9.2u {vdd} 9.201u 0
+ 10u 0 10.001u {vdd} 10.2u {vdd} 10.201u 0
+ 11u 0 11.001u {vdd} 11.2u {vdd} 11.201u 0
+ 12u 0 12.001u {vdd} 12.2u {vdd} 12.201u 0
+ 13u 0 13.001u {vdd} 13.2u {vdd} 13.201u 0
+ 14u 0 14.001u {vdd} 14.2u {vdd} 14.201u 0
+ 15u 0 15.001u {vdd} 15.2u {vdd} 15.201u 0
+ 16u 0 16.001u {vdd} 16.2u {vdd} 16.201u 0
+ 17u 0 17.001u {vdd} 17.2u {vdd} 17.201u 0
+ 18u 0 18.001u {vdd} 18.2u {vdd} 18.201u 0
+ 19u 0 19.001u {vdd} 19.2u {vdd} 19.201u 0
+ 20u 0 20.001u {vdd} 20.2u {vdd} 20.201u 0
+ 21u 0 21.001u {vdd} 21.2u {vdd} 21.201u 0
+ 22u 0 22.001u {vdd} 22.2u {vdd} 22.201u 0
+ 23u 0 23.001u {vdd} 23.2u {vdd} 23.201u 0
+ 24u 0 24.001u {vdd} 24.2u {vdd} 24.201u 0
+ 25u 0 25.001u {vdd} 25.2u {vdd} 25.201u 0)
rhold hold_src hold 50
vstandby standby_src 0 pwl(0 0 30u 0)
rstandby standby_src standby 50

* RETURNS
* 50 uA, 500 ps at half height, 50 ns into each HOLD window
ipd 0 pd dc 0 pwl(0 0
+ 5.05u 0 5.05002u 50u 5.0505u 50u 5.05052u 0
+ 6.05u 0 6.05002u 50u 6.0505u 50u 6.05052u 0
+ 7.05u 0 7.05002u 50u 7.0505u 50u 7.05052u 0
+ 8.05u 0 8.05002u 50u 8.0505u 50u 8.05052u 0
+ 9.05u 0 9.05002u 50u 9.0505u 50u 9.05052u 0
+ 10.05u 0 10.05u 50u 10.0505u 50u 10.0505u 0
+ 11.05u 0 11.05u 50u 11.0505u 50u 11.0505u 0
+ 12.05u 0 12.05u 50u 12.0505u 50u 12.0505u 0
+ 13.05u 0 13.05u 50u 13.0505u 50u 13.0505u 0
+ 14.05u 0 14.05u 50u 14.0505u 50u 14.0505u 0
+ 15.05u 0 15.05u 50u 15.0505u 50u 15.0505u 0
+ 16.05u 0 16.05u 50u 16.0505u 50u 16.0505u 0
+ 17.05u 0 17.05u 50u 17.0505u 50u 17.0505u 0
+ 18.05u 0 18.05u 50u 18.0505u 50u 18.0505u 0
+ 19.05u 0 19.05u 50u 19.0505u 50u 19.0505u 0
+ 20.05u 0 20.05u 50u 20.0505u 50u 20.0505u 0
+ 21.05u 0 21.05u 50u 21.0505u 50u 21.0505u 0
+ 22.05u 0 22.05u 50u 22.0505u 50u 22.0505u 0
+ 23.05u 0 23.05u 50u 23.0505u 50u 23.0505u 0
+ 24.05u 0 24.05u 50u 24.0505u 50u 24.0505u 0
+ 25.05u 0 25.05u 50u 25.0505u 50u 25.0505u 0)

.save v(outp) v(outn) v(hold) v(xdut.xch.xloop.vint)

* KLU runs this transient-only deck about a sixth faster with the same
* figures. It breaks .noise, so the decks with small-signal runs keep the
* default solver.
.options klu

.control
set wr_singlescale
set wr_vecnames
tran 1n 25.5u 0 2n
let vdiff = v(outp) - v(outn)
let vint = v(xdut.xch.xloop.vint)
let vhold = v(hold)
wrdata hold_train.txt vdiff vint vhold
.endc
.end
