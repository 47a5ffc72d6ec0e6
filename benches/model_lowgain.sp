Colbond block responses in low gain for the model fit
.include fixture.sp
.include pins.sp
.param lowgain=1
.include ../cells/colbond_rx.sp

* As the high-gain block deck: a test current at IN, no photodiode
xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
vdd vdd 0 {vdd}
itest 0 in dc 0 ac 1

.include model_pulses.sp

.control
set wr_singlescale
set wr_vecnames

* SMALL SIGNAL FROM IN
ac dec 20 10k 100g
let vfb = v(xdut.xch.xtia.m_e2)
let vout = v(outp) - v(outn)
wrdata blocks_lowgain_ac.txt vfb vout

* LARGE SIGNAL
* Steps of up to 10 ps, because only the levels at the ends of the pulses are fitted
tran 10p 22n
let vfb = v(xdut.xch.xtia.m_e2)
let vout = v(outp) - v(outn)
wrdata blocks_lowgain_tran.txt vfb vout
.endc
.end
