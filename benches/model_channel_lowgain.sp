Colbond channel in low gain in the photodiode fixture, for the model bench
.include photodiode.sp
.include fixture.sp
.include pins.sp
.param lowgain=1
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
ipd 0 pd dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 50 10k 30g
let zt = v(outp) - v(outn)
wrdata ac_lowgain.txt zt
.endc
.end
