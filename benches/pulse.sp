Colbond channel pulse response
.include photodiode.sp
.include fixture.sp
.include pins.sp
.include ../cells/colbond_rx.sp
.param lbw=0.8n ipk=50u

xdut in outp outn iref lowgain hold standby vdd 0 colbond_rx
xpd pd in 0 photodiode
vdd vdd 0 {vdd}
* ipk (50 uA) then a tenth of it, each 500 ps wide at half height with 20 ps
* edges. The small pulse waits until the tail window 2 ns after the large one
* is over. Low gain runs it at 200 uA.
ipd 0 pd dc 0 pwl(0 0 1n 0 1.02n {ipk} 1.5n {ipk} 1.52n 0 4n 0 4.02n {ipk/10} 4.5n {ipk/10} 4.52n 0)

.save v(outp) v(outn)
.include stress_nodes.sp

.control
set wr_singlescale
set wr_vecnames
listing e
tran 1p 5n
let vdiff = v(outp) - v(outn)
wrdata pulse.txt vdiff
wrdata nodes.txt all
echo "t_on50 = 1.01e-09"
echo "t_off50 = 1.51e-09"
echo "t_on5 = 4.01e-09"
echo "t_off5 = 4.51e-09"
.endc
.end
