Colbond model recovery after 50 us of 1 mA DC photocurrent
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include model_params.sp
.param lbw=0.8n
.param iol=1m

nrx in outp outn iref lowgain hold standby vdd 0 colbond_fit
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* 1 mA from 1 us to 51 us at half height, with 10 ns edges
ipd 0 pd dc 0 pwl(0 0 0.995u 0 1.005u {iol} 50.995u {iol} 51.005u 0)

.control
set wr_singlescale
set wr_vecnames
tran 1n 80u 0 1n
let vout = v(outp) - v(outn)
wrdata model_overload.txt vout
echo "t_on = 1e-06"
echo "t_off = 5.1e-05"
.endc
.end
