Colbond TIA loop gain, main and dummy
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

* CHANNEL WITH BOTH TIA LOOPS OPENED FOR PROBES
xdut in rfm din rfd outp outn iref lowgain hold standby vdd 0 colbond_channel
xpd pd in 0 photodiode
ipd 0 pd dc 0
vdd vdd 0 {vdd}

* PROBES
* Series voltage and shunt current injection at each feedback-resistor return
vim rfm xm dc 0 ac 0
vxm xm in dc 0
iim 0 xm dc 0 ac 0
vid rfd xd dc 0 ac 0
vxd xd din dc 0
iid 0 xd dc 0 ac 0

.control
set vint = xdut.xloop.vint
set wr_singlescale
set wr_vecnames

* main loop
alter vim acmag=1
ac dec 40 1g 200g
let v_m = v(xm)
alter vim acmag=0
alter iim acmag=1
ac dec 40 1g 200g
let i_m = i(vxm)
alter iim acmag=0

* dummy loop
alter vid acmag=1
ac dec 40 1g 200g
let v_d = v(xd)
alter vid acmag=0
alter iid acmag=1
ac dec 40 1g 200g
let i_d = i(vxd)

* Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv_m = -(ac1.v_m + 1)/ac1.v_m
let ti_m = (1 - ac2.i_m)/ac2.i_m
let t_main = (tv_m*ti_m - 1)/(tv_m + ti_m + 2)
let tv_d = -(ac3.v_d + 1)/ac3.v_d
let ti_d = (1 - i_d)/i_d
let t_dummy = (tv_d*ti_d - 1)/(tv_d + ti_d + 2)
wrdata loop.txt t_main t_dummy
.endc
.include op_check.sp
.end
