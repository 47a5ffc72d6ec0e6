Colbond channel recovery after 5 us of 1 mA DC photocurrent
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n
.param iol=1m

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* 1 mA from 1 us to 6 us at half height, with 10 ns edges
ipd 0 pd dc 0 pwl(0 0 0.995u 0 1.005u {iol} 5.995u {iol} 6.005u 0)

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
tran 1n 16u 0 1n
let vout = v(outp) - v(outn)
wrdata overload_check.txt vout
echo "t_on = 1e-06"
echo "t_off = 6e-06"
.endc
.end
