Colbond channel recovery after a 1 mA pulse in the photodiode fixture
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* 500 ps at half height with 20 ps edges, as linearity_check.sp at 1 mA
ipd 0 pd dc 0 pwl(0 0 1n 0 1.02n 1m 1.5n 1m 1.52n 0)

.control
set wr_singlescale
set wr_vecnames
* Steps of up to 5 ps keep this run at a third of the CPU time of 2 ps
* steps; the settling time moves by 3%.
tran 2p 12n 0 5p
let vout = v(outp) - v(outn)
wrdata recovery_channel.txt vout
echo "t_on = 1.01e-09"
echo "t_off = 1.51e-09"
.endc
.end
