Colbond model pulse response, driven as the block bench drives the channel
.include fixture.sp
.include pins.sp
.include model_params.sp

nrx in outp outn iref lowgain hold standby vdd 0 colbond_fit
vdd vdd 0 {vdd}
.include model_pulses.sp

.control
set wr_singlescale
set wr_vecnames
tran 2p 22n
let vout = v(outp) - v(outn)
wrdata model_pulse.txt vout
.endc
.end
