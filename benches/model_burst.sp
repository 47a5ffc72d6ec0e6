Colbond model under a burst of lidar pulses
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include model_params.sp
.param lbw=0.8n

nrx in outp outn iref lowgain hold standby vdd 0 colbond_fit
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* 32 pulses of 50 uA, 2 ns at half height with 20 ps edges, at 50 MHz
ipd 0 pd dc 0 pulse(0 50u 100n 20p 20p 1.98n 20n 32)

.control
set wr_singlescale
set wr_vecnames
tran 10p 1.2u 0 20p
let vout = v(outp) - v(outn)
wrdata model_burst.txt vout
echo "t_first = 1.0001e-07"
echo "period = 2e-08"
echo "count = 32"
echo "width = 2e-09"
.endc
.end
