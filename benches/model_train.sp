Colbond model under a lidar pulse train
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include model_params.sp
.param lbw=0.8n

nrx in outp outn iref lowgain hold standby vdd 0 colbond_fit
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* 20 pulses of 50 uA, 2 ns at half height with 20 ps edges, at 1 MHz
ipd 0 pd dc 0 pulse(0 50u 1u 20p 20p 1.98n 1u 20)

.control
set wr_singlescale
set wr_vecnames
tran 10p 21u 0 50p
let vout = v(outp) - v(outn)
wrdata model_train.txt vout
echo "t_first = 1.00001e-06"
echo "period = 1e-06"
echo "count = 20"
echo "width = 2e-09"
.endc
.end
