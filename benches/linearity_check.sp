Colbond channel response to one photocurrent pulse of amplitude ipk
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n
.param ipk=50u

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* 500 ps at half height with 20 ps edges
ipd 0 pd dc 0 pwl(0 0 1n 0 1.02n {ipk} 1.5n {ipk} 1.52n 0)

.control
set wr_singlescale
set wr_vecnames
tran 1p 40n
let vout = v(outp) - v(outn)
wrdata linearity_check.txt vout
echo "t_on = 1.01e-09"
echo "t_off = 1.51e-09"
.endc
.end
