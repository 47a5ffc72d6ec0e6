Colbond model recovery after a 1 mA pulse in the photodiode fixture
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include model_params.sp
.param lbw=0.8n

nrx in outp outn iref lowgain hold standby vdd 0 colbond_fit
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* as model_recovery_channel.sp
ipd 0 pd dc 0 pwl(0 0 1n 0 1.02n 1m 1.5n 1m 1.52n 0)

.control
set wr_singlescale
set wr_vecnames
tran 2p 12n 0 5p
let vout = v(outp) - v(outn)
wrdata recovery_model.txt vout
echo "t_on = 1.01e-09"
echo "t_off = 1.51e-09"
.endc
.end
