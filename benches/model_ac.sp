Colbond model in the photodiode fixture
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include model_params.sp
.param lbw=0.8n

nrx in outp outn iref lowgain hold standby vdd 0 colbond_fit
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
ipd 0 pd dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 50 10k 30g
let zt = v(outp) - v(outn)
wrdata model_ac.txt zt
noise v(outp, outn) ipd lin 600 10meg 6g
setplot previous
wrdata model_noise.txt inoise_spectrum
.endc
.end
