Colbond post amplifier active-feedback loop gains
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
ipd 0 pd dc 0
vdd vdd 0 {vdd}

* PROBES
* Each stage's feedback loop is opened at the 20 ohm base resistors of its
* feedback pair (xbk), on both sides at once, and driven in differential mode.
* The resistors are opened by their multiplier below; these sources take
* their place.
vi1p xdut.xch.xpost.d1p x1p dc 0 ac 0
vs1p x1p xdut.xch.xpost.f1p dc 0
ii1p 0 x1p dc 0 ac 0
vi1n xdut.xch.xpost.d1n x1n dc 0 ac 0
vs1n x1n xdut.xch.xpost.f1n dc 0
ii1n 0 x1n dc 0 ac 0
vi2p xdut.xch.xpost.d2p x2p dc 0 ac 0
vs2p x2p xdut.xch.xpost.f2p dc 0
ii2p 0 x2p dc 0 ac 0
vi2n xdut.xch.xpost.d2n x2n dc 0 ac 0
vs2n x2n xdut.xch.xpost.f2n dc 0
ii2n 0 x2n dc 0 ac 0
vi3p xdut.xch.xpost.b3p x3p dc 0 ac 0
vs3p x3p xdut.xch.xpost.f3p dc 0
ii3p 0 x3p dc 0 ac 0
vi3n xdut.xch.xpost.b3n x3n dc 0 ac 0
vs3n x3n xdut.xch.xpost.f3n dc 0
ii3n 0 x3n dc 0 ac 0

.control
set vint = xdut.xch.xloop.vint
set wr_singlescale
set wr_vecnames
alter @n.xdut.xch.xpost.xbk1p.nr1[m]=1e-6
alter @n.xdut.xch.xpost.xbk1n.nr1[m]=1e-6
alter @n.xdut.xch.xpost.xbk2p.nr1[m]=1e-6
alter @n.xdut.xch.xpost.xbk2n.nr1[m]=1e-6
alter @n.xdut.xch.xpost.xbk3p.nr1[m]=1e-6
alter @n.xdut.xch.xpost.xbk3n.nr1[m]=1e-6

* stage 1
alter vi1p acmag=0.5
alter vi1n acmag=0.5
alter vi1n acphase=180
ac dec 40 100meg 300g
let v_1 = v(x1p) - v(x1n)
alter vi1p acmag=0
alter vi1n acmag=0
alter ii1p acmag=1
alter ii1n acmag=1
alter ii1n acphase=180
ac dec 40 100meg 300g
let i_1 = (i(vs1p) - i(vs1n))/2
alter ii1p acmag=0
alter ii1n acmag=0

* stage 2
alter vi2p acmag=0.5
alter vi2n acmag=0.5
alter vi2n acphase=180
ac dec 40 100meg 300g
let v_2 = v(x2p) - v(x2n)
alter vi2p acmag=0
alter vi2n acmag=0
alter ii2p acmag=1
alter ii2n acmag=1
alter ii2n acphase=180
ac dec 40 100meg 300g
let i_2 = (i(vs2p) - i(vs2n))/2
alter ii2p acmag=0
alter ii2n acmag=0

* stage 3
alter vi3p acmag=0.5
alter vi3n acmag=0.5
alter vi3n acphase=180
ac dec 40 100meg 300g
let v_3 = v(x3p) - v(x3n)
alter vi3p acmag=0
alter vi3n acmag=0
alter ii3p acmag=1
alter ii3n acmag=1
alter ii3n acphase=180
ac dec 40 100meg 300g
let i_3 = (i(vs3p) - i(vs3n))/2
alter ii3p acmag=0
alter ii3n acmag=0
* Middlebrook's double injection in differential mode: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv_1 = -(ac1.v_1 + 1)/ac1.v_1
let ti_1 = (1 - ac2.i_1)/ac2.i_1
let t_stage1 = (tv_1*ti_1 - 1)/(tv_1 + ti_1 + 2)
let tv_2 = -(ac3.v_2 + 1)/ac3.v_2
let ti_2 = (1 - ac4.i_2)/ac4.i_2
let t_stage2 = (tv_2*ti_2 - 1)/(tv_2 + ti_2 + 2)
let tv_3 = -(ac5.v_3 + 1)/ac5.v_3
let ti_3 = (1 - ac6.i_3)/ac6.i_3
let t_stage3 = (tv_3*ti_3 - 1)/(tv_3 + ti_3 + 2)
wrdata loop.txt t_stage1 t_stage2 t_stage3
.endc
.include op_check.sp
.end
