Colbond model response to one photocurrent pulse of amplitude ipk
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include model_params.sp
.param lbw=0.8n
.param ipk=50u

nrx in outp outn iref lowgain hold standby vdd 0 colbond_fit
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* as linearity_check.sp
ipd 0 pd dc 0 pwl(0 0 1n 0 1.02n {ipk} 1.5n {ipk} 1.52n 0)

.control
set wr_singlescale
set wr_vecnames
tran 1p 80n 0 2p
let vout = v(outp) - v(outn)
wrdata model_linearity.txt vout
echo "t_on = 1.01e-09"
echo "t_off = 1.51e-09"
.endc
.end
