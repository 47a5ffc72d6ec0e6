Colbond channel small-signal response
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
ipd 0 pd dc 0 ac 1

.control
set vint = xdut.xch.xloop.vint
set wr_singlescale
set wr_vecnames
ac dec 50 10k 30g
let zt = v(outp) - v(outn)
wrdata ac.txt zt
.endc
.include op_check.sp
.end
